LSUP_X1 circuit
===============

LSUP_X1 passes A from the 1.2 V core supply (VDD) to X on the 3.3 V interface supply (VDDH). A
drives the hv pull-down MN1 directly and, through one lv inverter, the hv pull-down MN2 of a
cross-coupled hv PMOS latch. X rises as N1 falls (MP3) and falls as N2 falls, through the hv inverter
MP4 and MN4 and the pull-down MN3. A VDD detector clears N2 while VDD is off, so X is low whenever
VDD is off.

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

The table follows ``cells/LSUP_X1/LSUP_X1.cdl``. W is the total width of all fingers, and every hv
device has L = 0.45 um except the starter.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W / L (um)
     - gate
     - drain
     - source
     - body
   * - MN0
     - sg13_lv_nmos
     - 1.50 / 0.13
     - A
     - A_N
     - VSS
     - VSS
   * - MP0
     - sg13_lv_pmos
     - 2.20 / 0.13
     - A
     - A_N
     - VDD
     - VDD
   * - MN1
     - sg13_hv_nmos
     - 6.00 / 0.45
     - A
     - N1
     - VSS
     - VSS
   * - MN2
     - sg13_hv_nmos
     - 6.00 / 0.45
     - A_N
     - N2
     - VSS
     - VSS
   * - MP1
     - sg13_hv_pmos
     - 0.30 / 0.45
     - N2
     - N1
     - VDDH
     - VDDH
   * - MP2
     - sg13_hv_pmos
     - 0.40 / 0.45
     - N1
     - N2
     - VDDH
     - VDDH
   * - MN5
     - sg13_hv_nmos
     - 0.30 / 0.45
     - N1
     - N2
     - VSS
     - VSS
   * - MPS1
     - sg13_hv_pmos
     - 0.30 / 2.0
     - S1
     - S1
     - VDDH
     - VDDH
   * - MPS2
     - sg13_hv_pmos
     - 0.30 / 2.0
     - S2
     - S2
     - S1
     - VDDH
   * - MPS3
     - sg13_hv_pmos
     - 0.30 / 2.0
     - VDD
     - K
     - S2
     - VDDH
   * - MNK
     - sg13_hv_nmos
     - 0.30 / 0.45
     - VDD
     - K
     - VSS
     - VSS
   * - MNF
     - sg13_hv_nmos
     - 0.30 / 0.45
     - K
     - N2
     - VSS
     - VSS
   * - MP4
     - sg13_hv_pmos
     - 0.60 / 0.45
     - N2
     - N2B
     - VDDH
     - VDDH
   * - MN4
     - sg13_hv_nmos
     - 1.20 / 0.45
     - N2
     - N2B
     - VSSH
     - VSS
   * - MP3
     - sg13_hv_pmos
     - 1.20 / 0.45
     - N1
     - X
     - VDDH
     - VDDH
   * - MN3
     - sg13_hv_nmos
     - 0.60 / 0.45
     - N2B
     - X
     - VSSH
     - VSS

Normal operation
----------------

- A rising: MN1 pulls N1 down against MP1 and MP3 pulls X up. Once N1 is below the threshold of MN5,
  MP2 lifts N2, N2B falls and MN3 turns off.
- A falling: A_N turns MN2 on, N2 falls, N2B rises and MN3 pulls X down. MP1 then lifts N1 and turns
  MP3 off.

MN1 takes A itself rather than a second lv inverter, which removes one stage from the rising edge
and two lv devices. A then sees the gate of MN1, 21 fF with the lv inverter after extraction at tt,
which is about the 20 fF of the kit's level shifter. The pull-downs
stay at 6 um, because at 0.9 V and -40 C in the ss section they must still win against the
cross-coupled PMOS with their gates at VDD. At 4 um the latch no longer flips there. The output
devices are half the width of the earlier MP3 and MN3, which cuts the current that flows through both
while the latch flips, and they still drive five INV_X1 loads within the delay target.

VDD off
-------

With VDD on, MNK holds K at VSS and MNF is off. The starter (MPS1 and MPS2 as diodes, then MPS3 with
its gate on VDD) carries only a subthreshold current into K. On its own it draws 38 nA at ff, 125 C,
1.08 V and 3.6 V, the worst point of the static rows. With VDD at 0 V, MPS3 turns on, MNK is off and the starter lifts K towards VDDH. MNF then
pulls N2 low against MP2, MP1 lifts N1 and MP3 turns off, while N2B turns MN3 on. The latch settles
with X low and no path conducting, so VDDH supplies leakage only. The 1 nA injected into N1 and N2 by
``lsup_off_leak`` does not reach K, so the starter needs to beat only the leakage of MNK.

From every node at 0 V with VDDH stepped on and VDD off (``lsup_off``), the latch settles with N1
high before K has risen at -40 C, and K then holds it there. MN5 clears N2 while N1 rises. While VDD
ramps up with A low (``lsup_powerup``), A_N follows VDD, so MN2 holds N2 low once MNK has pulled K
down, and X stays low.

A VDD presence node that draws no static current at all is not possible without a reference. With
VDD on, the only devices that can tell VDD from 0 V are an hv NMOS with its gate on VDD, which can
only pull a node down, and an hv PMOS with its gate on VDD, which stays on while VDDH - VDD is above
its threshold. Any node that must go high when VDD is off therefore needs a pull-up that VDD cannot
switch off, and that pull-up conducts while VDD is on. The starter keeps this current small by
feeding a gate (K) and not a latch node, so it needs picoamperes with VDD off instead of the
nanoamperes that the injected 1 nA and the latch need.

The price is time at low temperature. At ss and -40 C the starter delivers 1.3 nA into K at 0 V
with VDD off and VDDH at 3.0 V, which lifts the 2 fF or so of K by a volt in a few microseconds. With every hv
PMOS threshold 0.25 V weaker the current falls to about 0.27 pA, and K has not reached the trip point
2 ms after VDD has gone, which is when ``lsup_off_high`` samples X (row lsup_vdd_off_after_high_margin,
listed in ``signoff/pending``).

Schematic results
-----------------

Run with the CDL above, but MN4 at 0.80 um (see Sizing after layout), in ngspice 45 (one thread per run), with the kit's models and a header like the
one that ``signoff`` writes, on 2026-12-20. The decks are those of ``benches/`` except for the energy
and static-current runs, which used a scratch deck with the same definitions as ``benches/lsup_energy.sp``
and ``benches/lsup.sp``. ``signoff sim signoff/meso.toml lsup_energy --schematic`` gives the same
529.99 fJ at tt.

.. list-table:: lsup (A with 50 ps edges, 10 fF on X)
   :header-rows: 1

   * - section
     - T (C)
     - VDD / VDDH (V)
     - tpd (ps)
     - works
   * - tt
     - 25
     - 1.2 / 3.3
     - 302.1
     - 1
   * - ss
     - 125
     - 1.08 / 3.0
     - 521.7
     - 1
   * - tt
     - -40
     - 0.9 / 3.6
     - 878
     - 1
   * - tt
     - 125
     - 0.9 / 3.6
     - 994
     - 1
   * - ss
     - -40
     - 0.9 / 3.6
     - 2226
     - 1
   * - ss
     - 125
     - 0.9 / 3.6
     - 1691
     - 1

.. list-table:: static current at 125 C and VDDH 3.6 V, larger of the two input states (nA)
   :header-rows: 1

   * - section
     - VDD 1.08 V
     - VDD 1.2 V
     - VDD 1.32 V
   * - tt
     -
     - 19.5
     -
   * - ss
     - 9.6
     -
     -
   * - ff
     - 67.3
     -
     - 54.6
   * - sf
     - 39.8
     - 33.1
     -
   * - fs
     - 18.1
     - 14.2
     -

.. list-table:: 0.1 ns input slew, fan-out 5 (13.9 fF at tt, 13.5 fF at ss)
   :header-rows: 1

   * - corner
     - rise (ps)
     - fall (ps)
     - energy VDD (fJ)
     - energy VDDH (fJ)
   * - tt
     - 327
     - 342
     - 24.4
     - 505.6
   * - ss
     - 541
     - 570
     - 18.9
     - 437.1

On the off-state testbenches (``lsup_off``, ``lsup_off_high`` and ``lsup_off_leak`` at tt and ss, -40
and 125 C, VDDH 3.0 V and 3.6 V) X stays below 0.22 uV at every point, and VDDH supplies at most
0.71 nA (1.44 nA with the injected 1 nA). ``lsup_powerup`` keeps X below 0.1 uV at both ramps.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - testbench
     - conditions
     - figures
   * - ``benches/lsup.sp``
     - A from an ideal voltage source, straight ramps from 0 to VDD in 50 ps (0 to 100 %) at 1 ns and
       11 ns, 10 fF on X. Two more cells hold A at 0 V and at VDD for the operating point.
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
   * - ``benches/lsup_powerup.sp``
     - VDDH on and A at 0 V, VDD ramped from 0 V in 1 us on one cell and in 100 us on another, from
       the operating point with VDD at 0 V
     - ``x_fast_max_v`` and ``x_slow_max_v``, the highest X of each cell, or VDDH if X does not end
       low
   * - ``benches/lsup_energy.sp``
     - A with 0.1 ns slew, 13.9 fF on X, one 6 ns window for each edge
     - ``energy_fj``, the energy from VDD and VDDH less the static current and the load's C·V²
   * - ``lsup_ff``, ``lsup_sf``, ``lsup_fs`` (``meso/benchdeck.py section``)
     - ``benches/lsup.sp`` with both MOS sections of the header set to ff, sf or fs
     - as ``lsup``
   * - ``lsup_off_margin``, ``lsup_off_high_margin`` (``meso/benchdeck.py margin``)
     - ``lsup_off`` and ``lsup_off_high`` with a 0.25 V source in series with the gate of every hv PMOS,
       so each threshold is 0.25 V weaker
     - as the plain testbenches

A ramped cell that did not reach X high before VDD falls is reported with X at VDDH. The off-state
testbenches use Gear integration, because the trapezoidal rule leaves several hundred nA of ringing
on i(VDDH) at the sample.

Layout
------

LSUP_X1 is 48 sites wide (23.04 x 10.08 um, 232.24 um2). The floorplan is that of the first
LSUP_X1 (doc/template.rst), with the VDD detector added: MNK and MNF sit beside MN5 in the pull-down
column, MPS1 and MPS2 share one Activ in the island's upper row and MPS3 joins the lower row. The
width budget along the island's upper row, which sets the width (``needed_width()`` of the recipe,
22.20 um):

.. list-table::
   :header-rows: 1

   * - part
     - width (um)
   * - lv column (MP0 Activ 2.34 um, ring strip, spacing)
     - 3.12
   * - edge band and NW.f
     - 0.82
   * - pull-down column (MN1 and MN2 1.96 um, MN5, MNF and MNK 1.13 um, rings, thick-oxide margins)
     - 5.10
   * - NW.f
     - 0.24
   * - island (rings and margins 2.60 um, then MP2 1.13, MPS1 and MPS2 5.06, MP3 1.13 and two Act.b)
     - 10.34
   * - HW.a and the right edge band
     - 2.58

The drawn width adds 0.84 um of rounding to whole sites and to a Metal2 track for MP4's drain. The
23 sites of the target cannot be reached with this circuit. The island alone needs 2.60 um of rings
and margins, 2.00 um of HW.a on its right and, on its left, either HW.a or the 5.10 um pull-down
column, which leaves no room for the 5.06 um starter Activ. A second floorplan, with MN2 and MN1 as
one four-finger Activ across the middle rail and the starter stacked below the rail in three
strips, was drawn clean at 36 sites (17.28 x 10.08 um, 174.18 um2) in a scratch copy. After
extraction it gave 409.35 ps for lsup_tpd_typical (limit 400 ps) and 780.58 fJ for the energy
(``signoff sim signoff/meso.toml lsup lsup_energy`` on 2026-12-20), so it was not taken. The same
floorplan with MN2 and MN1 as single 6 um fingers (33 sites) did not switch at 0.9 V, ss and -40 C:
the kit's model of one 6 um finger is weaker at low gate drive than two 3 um fingers, which is why
the schematic gives MN1 and MN2 four fingers and the layout at least two.

Sizing after layout
-------------------

The first extraction gave 397.48 ps for lsup_tpd_typical and 433 ps for the rising delay at fan-out 5
(0.753 times the kit's). N2 rises slowly through MP2 on the rising edge, and MN3 holds X down until
N2B has fallen. MN4 was therefore widened from 0.80 um to 1.20 um, so N2B falls sooner. On the
extracted netlist (``signoff sim`` and ``make compare`` on 2026-12-20):

.. list-table::
   :header-rows: 1

   * - MN4
     - lsup_tpd_typical (ps)
     - rise / fall at tt, fan-out 5 (ps)
     - rise / fall at ss, fan-out 5 (ps)
     - energy at tt (fJ)
   * - 0.80 um
     - 397.48
     - 433 / 421
     - 729 / 733
     - 751.86
   * - 1.20 um
     - 392.38
     - 423 / 432
     - 715 / 760
     - 761.50

The wider MN4 loads N2, so the falling edge is slower, and it costs 10 fJ.

Sign-off rows
-------------

From ``signoff run signoff/meso.toml`` on 2026-12-20 of the tree committed as abdb055, on the
extracted netlist (``build/signoff/meso/spec/values.csv``). The schematic figures above differ
mostly by the wiring and junctions of N1, N2 and X.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - extracted
   * - lsup_tpd_typical
     - at most 400 ps at tt
     - 392.38 ps
   * - lsup_tpd
     - at most 1000 ps
     - 712.84 ps (ss)
   * - lsup_low_vdd
     - works at 0.9 / 3.6 V, -40 and 125 C
     - 1 at all four points (2677 ps at ss, -40 C)
   * - lsup_static
     - at most 100 nA
     - 1.81 nA (ss)
   * - lsup_static_hot
     - at most 100 nA at 3.6 V, 125 C
     - 19.82 nA (tt), 9.56 nA (ss)
   * - lsup_static_hot_ff, _sf, _fs
     - at most 100 nA at 3.6 V, 125 C, VDD 1.08 and 1.32 V
     - 71.11 nA (ff, 1.08 V), 40.96 nA (sf, 1.08 V), 18.15 nA (fs, 1.08 V)
   * - lsup_vdd_off and lsup_vdd_off_current
     - X from -0.05 to 0.3 V, at most 1000 nA
     - X at most 0.20 uV, 0.86 nA
   * - lsup_vdd_off_after_high, _current and _mismatch
     - as above
     - X at most 0.24 uV over 20 samples, 0.45 nA
   * - lsup_vdd_off_leak and _current
     - as above
     - X at most 0.20 uV, 1.45 nA (1 nA of it injected)
   * - lsup_power_up_fast and _slow
     - X at most 0.3 V
     - 0.43 uV (ss, 1 us ramp)
   * - lsup_vdd_off_margin
     - X from -0.05 to 0.3 V
     - 17 pV
   * - lsup_vdd_off_after_high_margin
     - X from -0.05 to 0.3 V
     - 3.0 V at VDDH 3.0 V (open, finding V1), 8 pV at VDDH 3.6 V
   * - lsup_energy
     - at most 671 fJ at tt
     - 761.50 fJ (open)

``python3 -m meso.crosscheck`` runs the energy bench once more on the extracted netlist and finds
761.5 fJ against 761.4 fJ characterised (the CI run of a74bfd9 in doc/ci.rst).

Beside the kit
--------------

From doc/kit_comparison.rst (``make compare`` of 2026-12-20 at commit abdb055), against
sg13g2_LevelUp's schematic, at 0.1 ns input slew and fan-out 5 of the INV_X1 of that commit
(13.9 fF at tt). The redrawn INV_X1 raised fan-out 5 to 31.4 fF, and doc/kit_comparison.rst now
gives both shifters at that load.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - target
   * - area
     - 232 um2, 2.44 times
     - same
     - 23 sites, 1.17 times
   * - delay, X rising
     - 423 ps, 0.736 times
     - 715 ps, 0.524 times
     - 0.75 times
   * - delay, X falling
     - 432 ps, 0.659 times
     - 760 ps, 0.592 times
     - 0.75 times
   * - internal energy, VDD plus VDDH
     - 762 fJ against 671 fJ
     - 653 fJ against 630 fJ
     - at most the kit's

At the new load (``make compare`` of 2026-12-20 at commit 8baad1a) LSUP_X1 takes 502 / 528 ps at tt
against 624 / 712 ps (0.804 / 0.742 times) and 832 / 896 ps at ss against 1449 / 1368 ps (0.574 /
0.655 times), and spends 718 fJ against 625 fJ at tt and 616 fJ against 590 fJ at ss. The rising
delay at tt then misses the 0.75 times target. From 13.9 to 31.4 fF it grows by 79 ps against the
kit cell's 50 ps, whose output PMOS is 3.9 um wide against MP3's 1.2 um.

The area, the energy at both corners and the rising delay at tt are open in ``signoff/pending``. Against the first LSUP_X1
the energy at tt falls from 1088 fJ to 762 fJ and the hot static current at tt from 221.8 nA to
19.8 nA, while the cell grows from 44 to 48 sites.

