LSUP_X1 circuit
===============

LSUP_X1 passes A from the 1.2 V core supply (VDD) to X on the 3.3 V interface supply (VDDH). Two lv
inverters drive the hv NMOS pull-downs of a cross-coupled hv PMOS latch. In the split output stage X
rises as N1 falls (MP3) and falls as N2 falls, through the hv inverter MP4 and MN4 and the pull-down
MN3. Two additions to the circuit of the plan keep X low while VDD is off:

- MN5 pulls N2 low while N1 is high, so MN3 holds X low whenever N1 is high.
- MP7, MP6 and MP5 form a stack from VDDH to N1 that lifts N1 when VDD is off.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - A
     - input
     - data, 0 to VDD
   * - X
     - output
     - data, 0 to VDDH
   * - VDD
     - supply
     - 1.2 V core supply
   * - VSS
     - ground
     - core ground and substrate
   * - VDDH
     - supply
     - 3.3 V interface supply
   * - VSSH
     - ground
     - sources of the hv output NMOS only

The port order in ``cells/LSUP_X1/LSUP_X1.cdl`` is A X VDD VSS VDDH VSSH.

Devices
-------

W is the total width of all fingers. Every finger is at least 0.30 um wide and on a 10 nm grid, and
every hv device has L = 0.45 um.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W / L (um)
     - fingers
     - gate
     - drain
     - source
     - body
   * - MN0
     - sg13_lv_nmos
     - 2.52 / 0.13
     - 2
     - A
     - A_N
     - VSS
     - VSS
   * - MP0
     - sg13_lv_pmos
     - 3.84 / 0.13
     - 2
     - A
     - A_N
     - VDD
     - VDD
   * - MN0B
     - sg13_lv_nmos
     - 1.68 / 0.13
     - 2
     - A_N
     - A_B
     - VSS
     - VSS
   * - MP0B
     - sg13_lv_pmos
     - 2.56 / 0.13
     - 2
     - A_N
     - A_B
     - VDD
     - VDD
   * - MN1
     - sg13_hv_nmos
     - 6.00 / 0.45
     - 4
     - A_B
     - N1
     - VSS
     - VSS
   * - MN2
     - sg13_hv_nmos
     - 6.00 / 0.45
     - 4
     - A_N
     - N2
     - VSS
     - VSS
   * - MP1
     - sg13_hv_pmos
     - 0.30 / 0.45
     - 1
     - N2
     - N1
     - VDDH
     - VDDH
   * - MP2
     - sg13_hv_pmos
     - 0.40 / 0.45
     - 1
     - N1
     - N2
     - VDDH
     - VDDH
   * - MN5
     - sg13_hv_nmos
     - 0.30 / 0.45
     - 1
     - N1
     - N2
     - VSS
     - VSS
   * - MP7
     - sg13_hv_pmos
     - 0.40 / 0.45
     - 1
     - DROP1
     - DROP1
     - VDDH
     - VDDH
   * - MP6
     - sg13_hv_pmos
     - 0.40 / 0.45
     - 1
     - DROP2
     - DROP2
     - DROP1
     - VDDH
   * - MP5
     - sg13_hv_pmos
     - 0.40 / 0.45
     - 1
     - VDD
     - N1
     - DROP2
     - VDDH
   * - MP4
     - sg13_hv_pmos
     - 0.60 / 0.45
     - 2
     - N2
     - N2B
     - VDDH
     - VDDH
   * - MN4
     - sg13_hv_nmos
     - 0.60 / 0.45
     - 1
     - N2
     - N2B
     - VSSH
     - VSS
   * - MP3
     - sg13_hv_pmos
     - 2.10 / 0.45
     - 7
     - N1
     - X
     - VDDH
     - VDDH
   * - MN3
     - sg13_hv_nmos
     - 0.90 / 0.45
     - 1
     - N2B
     - X
     - VSSH
     - VSS

MP2, MP7, MP6 and MP5 have the same width, so they can share one Activ strip in series from the VDDH
source of MP2.

Normal operation
----------------

- A rising: A_B turns MN1 on, N1 falls and MP3 pulls X up. Once N1 is below the threshold of MN5,
  MP2 lifts N2, N2B falls and MN3 turns off.
- A falling: A_N turns MN2 on, N2 falls, N2B rises and MN3 pulls X down. MP1 then lifts N1 and turns
  MP3 off.

Compared with the plan, the input inverters are larger (the second one by two, the first one by 1.5,
with the same P to N ratio, so the input threshold stays near VDD/2), MP2 is 0.40 um, MP3 has seven
fingers and MP4 two. This balances the two edges at 327 ps at tt against 352 ps for the plan's sizes.
At 0.9 V both edges are slower than in the plan (2.5 ns rising and 2.3 ns falling at ss, -40 C, 0.9 V
and 3.6 V, against 1.4 ns). The rising edge waits for MN5, which holds N2 low until N1 has fallen, and
the falling edge for MN2 against the wider MP2. No row bounds the delay at 0.9 V.

VDD off
-------

With VDD on, the gate of MP5 is at VDD, and VDDH - VDD (2.1 V at tt) is shared by MP5 and the two
diode-connected devices MP7 and MP6. Each sees about 0.7 V, below the hv PMOS threshold, so the stack
carries only a subthreshold current into N1 while MN1 holds N1 low (6.6 nA at tt and 13 nA at ss,
within the 100 nA of lsup_static). With VDD at 0 V, MP5 is fully on and the stack drives N1 up with
31 nA to 1.9 uA across the sections and temperatures, against at most about 1 nA of off-state leakage
in MN1. As N1 rises, MN5 pulls N2 down, MP1 turns on and the latch settles with N1 at VDDH and N2 at
0 V. MP3 is then off and MN3 on, and no path conducts, so X is low and VDDH supplies leakage only. The
same happens from every node at 0 V when VDDH is stepped on, where N2 of the plan's circuit was left
at 1.1 V to 1.2 V and the MP4 and MN4 inverter drew 14 to 41 uA.

Current through the stack, N1 at 0 V, direct ngspice runs of the three devices:

.. list-table::
   :header-rows: 1

   * - section
     - T (C)
     - VDD / VDDH (V)
     - VDD on (nA)
     - VDD at 0 V (nA)
   * - tt
     - 25
     - 1.2 / 3.3
     - 6.4
     - 731
   * - ss
     - 125
     - 1.08 / 3.0
     - 11.1
     - 366
   * - ss
     - -40
     - 1.08 / 3.0
     - 0.005
     - 31
   * - ff
     - 125
     - 1.2 / 3.3
     - 232
     - 1888
   * - fs
     - 25
     - 1.2 / 3.3
     - 2.2
     - 491

We did not rely on leakage for this. The off-state currents of the hv devices (W = 1 um, L = 0.45 um,
3.3 V across, gate on source) are below, and their ratio moves from 0.17 to 120 with the section and the
temperature. MP1 (0.30 um) therefore leaks less than MN1 (6.0 um) in 13 of the 15 cases, and a
pull-up that outleaks MN1 at fs and 25 C would need more than 35 um of hv PMOS. At -40 C both currents
are a few fA per um, so a latch node of several fF would take seconds to move on leakage alone.

.. list-table::
   :header-rows: 1

   * - section
     - T (C)
     - hv NMOS (A/um)
     - hv PMOS (A/um)
     - PMOS / NMOS
   * - tt
     - -40
     - 4.0e-15
     - 2.9e-14
     - 7.2
   * - tt
     - 25
     - 1.2e-13
     - 2.4e-13
     - 2.0
   * - tt
     - 125
     - 4.2e-11
     - 5.3e-11
     - 1.3
   * - ss
     - -40
     - 4.1e-15
     - 3.4e-15
     - 0.84
   * - ss
     - 25
     - 2.5e-14
     - 2.0e-14
     - 0.82
   * - ss
     - 125
     - 9.9e-12
     - 2.0e-11
     - 2.1
   * - ff
     - -40
     - 8.0e-15
     - 9.6e-13
     - 120
   * - ff
     - 25
     - 8.3e-13
     - 3.0e-12
     - 3.6
   * - ff
     - 125
     - 1.8e-10
     - 1.6e-10
     - 0.87
   * - sf
     - -40
     - 3.9e-15
     - 1.7e-13
     - 42
   * - sf
     - 25
     - 5.0e-14
     - 8.3e-13
     - 17
   * - sf
     - 125
     - 2.0e-11
     - 9.1e-11
     - 4.5
   * - fs
     - -40
     - 4.8e-15
     - 4.9e-15
     - 1.0
   * - fs
     - 25
     - 3.1e-13
     - 5.4e-14
     - 0.17
   * - fs
     - 125
     - 8.8e-11
     - 3.2e-11
     - 0.36

A weak pull-up from VDDH that is always on does not fit either. A single 0.30 um hv PMOS with its
gate on VSS needs a length of several hundred um to stay below 100 nA. Stacking MN1 with a second NMOS
cuts its leakage by only 1.5 to 8.5 times.

Note that the source of MN5 must stay on VSS. With its source on A_B the rising edge at tt is about
35 ps faster, but with VDD off MN5 then discharges N2 into A_B, A_B rises to 0.44 V, MN1 holds N1
down and X stays at VDDH (fs, 25 C and 125 C, VDDH 3.0 V, 6.6 uA and 8.5 uA from VDDH).

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - testbench
     - conditions
     - figures
   * - ``benches/lsup.sp``
     - A 0 to VDD with 50 ps edges at 1 ns and 11 ns, 10 fF on X. Two more cells hold A at 0 V and
       at VDD for the operating point.
     - ``tpd_ps`` (slower of the two delays, 50 % of VDD to 50 % of VDDH), ``works`` (X within 10 % of
       each rail 9.85 ns after each edge), ``istatic_na`` (larger of the two static states, VDD plus
       VDDH)
   * - ``benches/lsup_off.sp``
     - VDD and A at 0 V, VDDH stepped on at t = 0 from every node at 0 V
     - ``x_v`` and ``ivddh_na`` at 2 us
   * - ``benches/lsup_off_high.sp``
     - both supplies on and A high, then VDD and A ramp to 0 V from 1 us to 101 us
     - ``x_v`` and ``ivddh_na`` at 2 ms
   * - ``benches/lsup_off_leak.sp``
     - four cells, VDD ramped off from A high and VDDH stepped on from every node at 0 V, each with
       1 nA drawn from N1 and fed into N2 (toward X high) or the reverse
     - highest ``x_v`` and ``ivddh_na`` of the four at 2 ms

A failed delay measure voids the ``lsup`` run. A ramped cell that did not reach X high before VDD
falls is reported with X at VDDH. The off-state testbenches use Gear integration, because the
trapezoidal rule leaves several hundred nA of ringing on i(VDDH) at the sample. The 1 nA in
``lsup_off_leak`` is about the worst off-state leakage of MN1 in any section (ff, 125 C), and about
10^5 times its leakage at -40 C.

Results
-------

Every figure below is from the schematic with the kit's models, printed by ``signoff sim``. Each
command prints all corners and points of its rows.

``signoff sim -j 3 signoff/meso.toml lsup --schematic``

.. list-table::
   :header-rows: 1

   * - corner
     - VDD / VDDH (V)
     - T (C)
     - tpd_ps
     - works
     - istatic_na
   * - tt
     - 1.2 / 3.3
     - 25
     - 326.8
     - 1
     - 6.57
   * - ss
     - 1.08 / 3.0
     - 125
     - 592.0
     - 1
     - 12.95
   * - tt
     - 0.9 / 3.6
     - -40
     - 855.7
     - 1
     - 43.1
   * - tt
     - 0.9 / 3.6
     - 125
     - 965.4
     - 1
     - 431.0
   * - ss
     - 0.9 / 3.6
     - -40
     - 2481
     - 1
     - 3.55
   * - ss
     - 0.9 / 3.6
     - 125
     - 1701
     - 1
     - 185.8

Rows lsup_tpd_typical (at most 400 ps at tt), lsup_tpd (at most 1000 ps) and lsup_static (at most
100 nA) are judged on the first two lines, and lsup_low_vdd on the 0.9 V lines. All are met.

``signoff sim -j 3 signoff/meso.toml lsup_off --schematic`` (VDD at 0 V),
``signoff sim -j 3 signoff/meso.toml lsup_off_high --schematic`` and
``signoff sim -j 3 signoff/meso.toml lsup_off_leak --schematic``

.. list-table::
   :header-rows: 1

   * - corner
     - VDDH (V)
     - T (C)
     - lsup_off x_v (V)
     - lsup_off ivddh_na
     - lsup_off_high x_v (V)
     - lsup_off_high ivddh_na
     - lsup_off_leak x_v (V)
     - lsup_off_leak ivddh_na
   * - tt
     - 3.0
     - -40
     - 3.0e-11
     - 0.020
     - 3.0e-11
     - 3.8e-05
     - 3.0e-11
     - 1.00
   * - tt
     - 3.6
     - -40
     - 1.7e-10
     - 0.019
     - 1.7e-10
     - 1.8e-04
     - 1.7e-10
     - 1.00
   * - tt
     - 3.0
     - 125
     - 5.7e-07
     - 0.504
     - 5.7e-07
     - 0.504
     - 5.7e-07
     - 1.50
   * - tt
     - 3.6
     - 125
     - 5.8e-07
     - 0.612
     - 5.8e-07
     - 0.612
     - 5.8e-07
     - 1.61
   * - ss
     - 3.0
     - -40
     - 4.5e-12
     - 0.018
     - 4.4e-12
     - 1.5e-05
     - 4.4e-12
     - 1.00
   * - ss
     - 3.6
     - -40
     - 5.9e-12
     - 0.018
     - 5.8e-12
     - 2.0e-05
     - 5.8e-12
     - 1.00
   * - ss
     - 3.0
     - 125
     - 1.7e-07
     - 0.144
     - 1.7e-07
     - 0.132
     - 1.7e-07
     - 1.13
   * - ss
     - 3.6
     - 125
     - 1.7e-07
     - 0.171
     - 1.7e-07
     - 0.158
     - 1.7e-07
     - 1.16

The mismatch row of ``lsup_off_high`` (20 samples at tt at each of the four points) gives X at most
0.65 uV and at most 0.67 nA from VDDH. The locked rows lsup_vdd_off (-0.05 V to 0.3 V) and
lsup_vdd_off_current (at most 1000 nA) and the rows added for VDD turned off from A high are met.

Outside the sign-off corners we ran the same testbenches directly in ngspice with the header that
``signoff`` writes:

- The three off-state testbenches at every section (tt, ss, ff, sf, fs), -40, 25 and 125 C and
  VDDH 3.0 and 3.6 V: X at most 2.3 uV and at most 3.6 nA from VDDH.
- VDD and A ramped off from A high as in ``lsup_off_high``, with 0.1 to 10 nA drawn from N1 and fed
  into N2, at fs (-40, 25 and 125 C) and ss (-40 C), VDDH 3.0 V: X low at every level.
- ``lsup`` at ff, sf and fs at the 0.9 V points and at 1.08 V, 125 C, and with the lv and hv sections
  crossed (tt/ss, ss/tt, ss/sf, ss/fs) at -40 C and 0.9 V: works is 1 everywhere, and tpd at most
  2.4 ns.
- ``lsup`` with 20 mismatch samples at tt: tpd 322.6 to 332.8 ps at 25 C, and works 1 at -40 C with
  0.9 V and 3.6 V.

VDD turned off while A is high
------------------------------

The case holds for the plan's circuit. Started with both supplies on and A high, then VDD and A
ramped to 0 V, the plan's LSUP_X1 keeps X at 3.3 V (``lsup_off_high`` run directly in ngspice at tt,
25 C, VDD 1.2 V, VDDH 3.3 V). In a 10 ms run N1 stayed at 0.04 V and N2 at 3.3 V, so MP3 holds X
high. From every node at 0 V it left N2 at 1.1 V and drew 25 uA at 2 us, and with 1 nA added toward X
high the latch tipped to X at 3.3 V by 2 ms.

With the stack and MN5, X is low after VDD is turned off from A high at every corner, point and
section above, with and without the added leakage, and VDDH supplies at most 3.6 nA.

Notes
-----

- The stack raises the static current at hot fast sections, where no row applies: 195 nA at ff and
  102 nA at sf (125 C, 1.08 V and 3.0 V), and 431 nA at tt, 125 C, 0.9 V and 3.6 V.
- ``lsup_off_leak`` reaches N1 and N2 by name (``xhighup.n1``). On the extracted netlist both nets
  must carry labels in the top cell of LSUP_X1, otherwise the run fails.
