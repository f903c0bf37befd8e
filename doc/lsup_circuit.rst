LSUP_X1 circuit
===============

LSUP_X1 passes A from the 1.2 V core supply (VDD) to X on the 3.3 V interface supply (VDDH). Two lv
inverters drive the hv NMOS pull-downs of a cross-coupled hv PMOS latch. In the split output stage X
rises as N1 falls (MP3) and falls as N2 falls, through the hv inverter MP4 and MN4 and the pull-down
MN3. Two additions to the circuit of the architecture note keep X low while VDD is off:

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

The table follows ``cells/LSUP_X1/LSUP_X1.cdl``. W is the total width of all fingers, every finger is
at least 0.30 um wide and every hv device has L = 0.45 um.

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
     - 1.20 / 0.45
     - 2
     - N2
     - N2B
     - VSSH
     - VSS
   * - MP3
     - sg13_hv_pmos
     - 2.30 / 0.45
     - 1
     - N1
     - X
     - VDDH
     - VDDH
   * - MN3
     - sg13_hv_nmos
     - 0.88 / 0.45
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

The input inverters are larger than in the architecture note (the second one by two, the first one
by 1.5), with the same P to N ratio, so the input threshold is unchanged. The rising edge waits
for MN5, which holds N2 low until N1 has fallen, and the falling edge for MN2 against the wider MP2.

VDD off
-------

With VDD on, the gate of MP5 is at VDD, and VDDH - VDD (2.1 V at tt) is shared by MP5 and the two
diode-connected devices MP7 and MP6. Each sees about 0.7 V, below the hv PMOS threshold, so the stack
carries only a subthreshold current into N1 while MN1 holds N1 low. With VDD at 0 V, MP5 is fully on
and the stack drives N1 up against the off-state leakage of MN1. As N1 rises, MN5 pulls N2 down, MP1
turns on and the latch settles with N1 at VDDH and N2 at 0 V. MP3 is then off and MN3 on, and no path
conducts, so X is low and VDDH supplies leakage only. The same happens from every node at 0 V when
VDDH is stepped on.

Current through the stack with N1 at 0 V (the three devices alone in ngspice 45 with the kit's
models, 2026-12-20):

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
     - 365
   * - ss
     - -40
     - 1.08 / 3.0
     - 0.005
     - 30
   * - ff
     - -40
     - 1.08 / 3.0
     - 1.3
     - 572
   * - ff
     - 125
     - 1.08 / 3.0
     - 139
     - 1268
   * - ff
     - 125
     - 1.32 / 3.6
     - 363
     - 2656
   * - sf
     - 125
     - 1.08 / 3.0
     - 81
     - 970
   * - fs
     - 25
     - 1.2 / 3.3
     - 2.2
     - 491

With VDD off the stack delivers at least 30 nA. The earlier note put the off-state leakage of MN1 at
about 1 nA at most (ff, 125 C, from its device runs at 3.3 V), and found that the ratio of hv PMOS to
hv NMOS off-state current per um moves from 0.17 to 120 across the sections and temperatures. No
sizing of MP1 against MN1 can therefore hold N1 high on leakage alone, and a weak pull-up from VDDH
that is always on would need a length of several hundred um to stay below 100 nA.

Note that the source of MN5 must stay on VSS. With its source on A_B, A_B floats once VDD is off and
the latch can stay in its A high state. With the final sizes and the source moved to A_B, X stays at
VDDH in ``lsup_off_high`` at fs (schematic, VDDH 3.0 V), with 5.4 uA, 7.0 uA and 8.5 uA drawn from
VDDH at -40, 25 and 125 C. At 25 C N1 is left at 1.40 V and N2 at 2.80 V. The same variant keeps X
low at tt, ss, ff and sf and in ``lsup_off`` at fs.

Sizing after layout
-------------------

With the sizes chosen on the schematic, the first extracted netlist was 60 to 120 ps slower than the
schematic at tt because of the wiring and the junction capacitance, which put it over the 400 ps of
lsup_tpd_typical. Three sizes were changed to meet that row after extraction:

- MN4 from 0.60 um to 1.20 um (two fingers), so N2B falls sooner after N2 rises and MN3 releases X
  earlier on the rising edge.
- MP3 from 2.10 um (seven fingers) to 2.30 um (one finger), for more pull-up current into X.
- MN3 from 0.90 um to 0.88 um, which lowers the load on N2B and the contention with MP3.

Together they move delay from the rising edge to the falling edge. Both edges at tt, 25 C, 1.2 V and
3.3 V (``benches/lsup.sp`` with the switching cell only, run directly in ngspice with a header like
the one that ``signoff`` writes, 1 ps step, 2026-12-20):

.. list-table::
   :header-rows: 1

   * - netlist
     - sizes
     - rise (ps)
     - fall (ps)
   * - schematic
     - before the change
     - 326.8
     - 321.1
   * - schematic
     - final
     - 322.2
     - 334.5
   * - extracted
     - final
     - 397.1
     - 392.0

At ss (125 C, 1.08 V and 3.0 V) the final sizes give 575.0 ps rising and 572.5 ps falling on the
schematic, and 721.1 ps and 699.6 ps on the extracted netlist. The typical delay after extraction
leaves 3 ps to the limit, so any later change to the layout of N1, N2B or X must be followed by a new
extraction and ``lsup`` run.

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

A ramped cell that did not reach X high before VDD falls is reported with X at VDDH. The off-state
testbenches use Gear integration, because the trapezoidal rule leaves several hundred nA of ringing
on i(VDDH) at the sample. The 1 nA in ``lsup_off_leak`` is about the worst off-state leakage of MN1
in any section (ff, 125 C).

Sign-off rows
-------------

Every figure in this section was printed by ``signoff sim`` on 2026-12-20 for the CDL above and for
``build/extracted/LSUP_X1.spice`` as written by ``signoff extract signoff/meso.toml LSUP_X1`` on the
same day. The commands were:

- ``signoff sim signoff/meso.toml lsup -j 3`` (extracted)
- ``signoff sim signoff/meso.toml lsup_off lsup_off_high lsup_off_leak -j 3`` (extracted)
- ``signoff sim signoff/meso.toml lsup lsup_off lsup_off_high lsup_off_leak --schematic -j 3``

Each was given ``--out`` to a scratch folder, which moves only the logs. Each command runs every
corner and point of its rows. All 11 rows are met on both netlists.

The output pin got a Metal1 arm to two free Metal2 tracks after these runs. The ``signoff run`` that
followed on the same day gives 397.38 ps for lsup_tpd_typical and 721.5 ps for lsup_tpd, and the
other rows as below. It also runs the hot static-current row lsup_static_hot, which is open at
221.8 nA (tt) and 111.7 nA (ss).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - extracted
     - schematic
   * - lsup_tpd_typical
     - at most 400 ps at tt
     - 397.05 ps
     - 334.53 ps
   * - lsup_tpd
     - at most 1000 ps
     - 721.1 ps (ss)
     - 575.02 ps (ss)
   * - lsup_low_vdd
     - works at least 1 (0.9 V and 3.6 V, -40 and 125 C)
     - 1 at all four points
     - 1 at all four points
   * - lsup_static
     - at most 100 nA
     - 12.96 nA (ss)
     - 12.95 nA (ss)
   * - lsup_vdd_off
     - X from -0.05 V to 0.3 V
     - 0.23 uV at most
     - 0.25 uV at most
   * - lsup_vdd_off_current
     - at most 1000 nA
     - 0.47 nA
     - 0.49 nA
   * - lsup_vdd_off_after_high
     - X from -0.05 V to 0.3 V
     - 0.23 uV at most
     - 0.25 uV at most
   * - lsup_vdd_off_after_high_current
     - at most 1000 nA
     - 0.46 nA
     - 0.49 nA
   * - lsup_vdd_off_after_high_mismatch
     - X from -0.05 V to 0.3 V, 20 samples at each point
     - 0.26 uV at most
     - 0.27 uV at most
   * - lsup_vdd_off_leak
     - X from -0.05 V to 0.3 V
     - 0.23 uV at most
     - 0.25 uV at most
   * - lsup_vdd_off_leak_current
     - at most 1000 nA
     - 1.46 nA
     - 1.49 nA

The X figures of the off-state rows are all positive, between 4.5 pV and the value given. Only the
tt and ss corner points are judged by lsup_tpd and lsup_static. No row bounds the delay or the static
current at 0.9 V.

``lsup``, extracted and schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - VDD / VDDH (V)
     - T (C)
     - tpd_ps extracted
     - tpd_ps schematic
     - works
     - istatic_na extracted
     - istatic_na schematic
   * - tt
     - 1.2 / 3.3
     - 25
     - 397.05
     - 334.53
     - 1
     - 6.60
     - 6.57
   * - ss
     - 1.08 / 3.0
     - 125
     - 721.1
     - 575.02
     - 1
     - 12.96
     - 12.95
   * - tt
     - 0.9 / 3.6
     - -40
     - 1114
     - 935.2
     - 1
     - 43.1
     - 43.1
   * - tt
     - 0.9 / 3.6
     - 125
     - 1315.1
     - 1082
     - 1
     - 431.7
     - 431.0
   * - ss
     - 0.9 / 3.6
     - -40
     - 2774.6
     - 2496.4
     - 1
     - 3.55
     - 3.55
   * - ss
     - 0.9 / 3.6
     - 125
     - 2218.8
     - 1855.8
     - 1
     - 185.8
     - 185.8

``works`` is 1 at every point on both netlists.

Off-state testbenches on the extracted netlist (VDD at 0 V in ``lsup_off``):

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
     - 1.3e-11
     - 0.019
     - 1.3e-11
     - 3.1e-05
     - 1.3e-11
     - 1.00
   * - tt
     - 3.6
     - -40
     - 6.3e-11
     - 0.019
     - 6.3e-11
     - 8.2e-05
     - 6.3e-11
     - 1.00
   * - tt
     - 3.0
     - 125
     - 2.3e-07
     - 0.381
     - 2.3e-07
     - 0.379
     - 2.3e-07
     - 1.38
   * - tt
     - 3.6
     - 125
     - 2.3e-07
     - 0.466
     - 2.3e-07
     - 0.463
     - 2.3e-07
     - 1.46
   * - ss
     - 3.0
     - -40
     - 4.5e-12
     - 0.017
     - 4.5e-12
     - 2.2e-05
     - 4.5e-12
     - 1.00
   * - ss
     - 3.6
     - -40
     - 5.3e-12
     - 0.017
     - 5.3e-12
     - 2.7e-05
     - 5.3e-12
     - 1.00
   * - ss
     - 3.0
     - 125
     - 1.1e-07
     - 0.129
     - 1.1e-07
     - 0.111
     - 1.1e-07
     - 1.11
   * - ss
     - 3.6
     - 125
     - 1.0e-07
     - 0.152
     - 1.0e-07
     - 0.133
     - 1.0e-07
     - 1.13

The mismatch row of ``lsup_off_high`` (20 samples at tt at each of the four points) gives X at most
0.26 uV and at most 0.51 nA from VDDH on the extracted netlist.

The same testbenches on the schematic:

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
     - 3.3e-11
     - 0.020
     - 3.3e-11
     - 4.0e-05
     - 3.3e-11
     - 1.00
   * - tt
     - 3.6
     - -40
     - 2.0e-10
     - 0.019
     - 2.0e-10
     - 1.9e-04
     - 2.0e-10
     - 1.00
   * - tt
     - 3.0
     - 125
     - 2.4e-07
     - 0.393
     - 2.4e-07
     - 0.393
     - 2.4e-07
     - 1.39
   * - tt
     - 3.6
     - 125
     - 2.5e-07
     - 0.487
     - 2.5e-07
     - 0.487
     - 2.5e-07
     - 1.49
   * - ss
     - 3.0
     - -40
     - 4.6e-12
     - 0.018
     - 4.5e-12
     - 1.5e-05
     - 4.5e-12
     - 1.00
   * - ss
     - 3.6
     - -40
     - 6.1e-12
     - 0.018
     - 6.1e-12
     - 2.0e-05
     - 6.1e-12
     - 1.00
   * - ss
     - 3.0
     - 125
     - 1.1e-07
     - 0.125
     - 1.1e-07
     - 0.113
     - 1.1e-07
     - 1.11
   * - ss
     - 3.6
     - 125
     - 1.1e-07
     - 0.149
     - 1.1e-07
     - 0.136
     - 1.1e-07
     - 1.14

On the schematic the mismatch row gives X at most 0.27 uV and at most 0.54 nA from VDDH.

Outside the sign-off corners
----------------------------

We ran the testbenches directly in ngspice 45 (one thread each) with a header like the one that
``signoff`` writes: ``cornerMOSlv.lib`` and ``cornerMOShv.lib`` at the section named,
``res_typ``, ``cap_typ``, ``hbt_typ`` and ``dio_tt``. The netlists were the CDL above and the same
``build/extracted/LSUP_X1.spice``. All were run on 2026-12-20. "Every pairing" means each of the 25
combinations of an lv section and an hv section from tt, ss, ff, sf and fs.

Switching at 0.9 V and 3.6 V, every pairing at -40, 25 and 125 C (``lsup`` with the switching cell
only and a 10 ps step, which moves tpd by about 1 ps against the 1 ps step of ``signoff``):

.. list-table::
   :header-rows: 1

   * - netlist
     - runs
     - works
     - tpd_ps
     - slowest
   * - extracted
     - 75
     - 1 in every run
     - 632 to 2868
     - ss/ss, 25 C
   * - schematic
     - 75
     - 1 in every run
     - 526 to 2550
     - fs/ss, 25 C

The slowest extracted delay at 0.9 V is at 25 C and not at -40 C, where the sign-off point lies
(2774.6 ps). No row bounds it.

Off-state testbenches (``lsup_off`` with VDD at 0 V, ``lsup_off_high`` and ``lsup_off_leak`` with VDD
at 1.2 V before it is turned off). At VDDH 3.0 V every pairing was run, and at VDDH 3.6 V the five
matched sections, each at -40, 25 and 125 C:

.. list-table::
   :header-rows: 1

   * - netlist
     - VDDH (V)
     - runs of each testbench
     - highest x_v (V)
     - highest ivddh_na
   * - extracted
     - 3.0
     - 75
     - 6.0e-07 (hv ff, 125 C)
     - 1.6 (``lsup_off``), 2.5 (``lsup_off_leak``)
   * - schematic
     - 3.0
     - 75
     - 6.3e-07 (hv ff, 125 C)
     - 1.6 (``lsup_off``), 2.5 (``lsup_off_leak``)
   * - extracted
     - 3.6
     - 15
     - 5.8e-07 (ff, 125 C)
     - 1.8 (``lsup_off``), 2.8 (``lsup_off_leak``)
   * - schematic
     - 3.6
     - 15
     - 6.5e-07 (ff, 125 C)
     - 1.9 (``lsup_off``), 2.9 (``lsup_off_leak``)

X is low in every run, and we found no VDD-off failure. We did not run VDDH 3.6 V with mixed
sections.

Static current at 125 C (operating point of the two static cells of ``lsup``, larger state, VDD plus
VDDH). The larger state is always A high, where the stack carries current from VDDH through MP5 into
N1 and MN1:

.. list-table::
   :header-rows: 1

   * - lv/hv section
     - VDD / VDDH (V)
     - extracted (nA)
     - of which VDDH (nA)
     - schematic (nA)
   * - ff/ff
     - 1.08 / 3.0
     - 204
     - 141
     - 195
   * - ff/ff
     - 1.32 / 3.6
     - 439
     - 365
     - 430
   * - sf/sf
     - 1.08 / 3.0
     - 105
     - 81
     - 102
   * - sf/sf
     - 1.32 / 3.6
     - 268
     - 240
     - 265
   * - tt/tt
     - 1.08 / 3.0
     - 56
     - 44
     - 55
   * - tt/tt
     - 1.32 / 3.6
     - 164
     - 150
     - 164

These exceed the 100 nA of lsup_static, which is judged only at tt (25 C) and ss (125 C). Over every
pairing at 125 C, 8 of 25 extracted cases are above 100 nA at 1.08 V and 3.0 V, 13 at 1.2 V and
3.3 V, and 19 at 1.32 V and 3.6 V. Every pairing with the hv section at ff is above it at all three
supply pairs. The sign-off run itself prints 431.7 nA at tt, 125 C, 0.9 V and 3.6 V, a point that only
lsup_low_vdd judges. The hot static current is the cost of the stack, and we must state it in the
Liberty leakage and to the users of the library.

VDD turned off while A is high
------------------------------

The case holds for the circuit of the architecture note (its device table, without MN5 and the stack).
Started with both supplies on and A high, then VDD and A ramped to 0 V, that circuit keeps X at VDDH.
``benches/lsup_off_high.sp`` run directly in ngspice on its schematic on 2026-12-20 starts with X high
and ends with X at VDDH at tt and ss, at -40, 25 and 125 C and at VDDH 3.0 V and 3.6 V. At tt, 25 C,
1.2 V and 3.3 V, N1 is at 2 mV and N2 at 3.3 V after 2 ms, so MP3 holds X high. The earlier note saw
the same in a 10 ms run, with N1 at 0.04 V. In the same set of runs:

- ``lsup_off`` at tt, 25 C and 3.3 V leaves X low, but N2 stays at 1.09 V with the MP4 and MN4
  inverter partly on, and 25.5 uA is drawn from VDDH.
- ``lsup_off_leak`` at tt, 25 C and 3.3 V ends with X at 3.3 V in both cells that have the 1 nA toward
  X high, the one ramped off from A high and the one started from every node at 0 V.

With MN5 and the stack, X is low after VDD is turned off from A high at every corner, point and
section above, with and without the added 1 nA, and VDDH supplies at most 2.9 nA.

Notes
-----

- ``lsup_off_leak`` reaches N1 and N2 by name (``xhighup.n1``). The extracted netlist keeps the
  schematic's net names, so the rows run on it. Under a planted layout fault only labelled nets could
  be reached, and no fault runs that bench.
