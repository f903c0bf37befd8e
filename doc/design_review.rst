Design review
=============

The plan went through one design review before any design work. Its findings R1 to R10 are kept
below with the fix taken here and the test or run that covers each. A finding whose covering part is
not built yet names the part that brings it, and that part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - LSUP_X1 as first sized does not switch at VDD 0.9 V, VDDH 3.6 V and -40 C.
     - high
     - Both pull-downs are driven by full-swing lv inverters and are 6.0 um wide.
     - ``signoff run``, spec row lsup_low_vdd (bench lsup at vdd 0.9, vddh 3.6, -40 and 125 C, tt and
       ss) on the extracted netlist.
   * - R2
     - The rising input threshold of the first LSUP_X1 lies above 0.65 VDD.
     - high
     - MN1 is driven by a second lv inverter, so the threshold is the input inverter's.
     - The input margin study, not built yet (``study:input_margin`` in the pending list).
   * - R3
     - The first LSUP_X1 misses 400 ps at tt.
     - high
     - Split output stage: X rises as N1 falls and falls as N2 falls.
     - ``signoff run``, spec rows lsup_tpd_typical and lsup_tpd on the extracted netlist.
   * - R4
     - An hv island does not fit in one 5.04 um row.
     - high
     - Double-height shifters with VSS on both outer edges, the island centred on the middle VDD line,
       ring outside ThickGateOx.
     - ``signoff run`` drc and abutment, which place LSUP_X1 over itself across VSS and beside INV_X1
       in every flip. The first and the corrected island stacks are kept in ``tests/cases/islands``
       and measured in ``tests/test_islands.py``. The hardening deck will read them too.
   * - R5
     - LSUP_X1 cannot fit 20 sites.
     - high
     - Widths are derived from the rule table for the chosen circuit.
     - ``tests/test_width.py`` sums the rule table for each recipe and fails on a narrower cell. The
       kit's DRC in ``signoff run``.
   * - R6
     - Metal1 cannot cross a ring strip that has a contact every 0.60 um, and edge-strip contacts cost
       the outer Metal2 tracks.
     - high
     - HG.b is a distance along a ring to a contact. Inner strips carry no contacts, edge strips carry
       them only near the rails.
     - INV_X1 in the kit's DRC (``signoff run``). The HG.b case one grid step past the limit and the
       pin access run come with the hardening deck and the pin access checker
       (``check:hardening_deck``, ``check:pin_access``).
   * - R7
     - OpenROAD stops with DRT-0307 on VDDH and VSSH.
     - medium
     - The LEF keeps USE POWER and GROUND, the block flow sets the nets to SIGNAL before routing.
     - The routed block, not built yet (``block:routed``, ``meso:routed``).
   * - R8
     - The pin access checker and the hardening deck pass on input that holds nothing to check.
     - medium
     - Cells and pins come from the configuration and Verilog ports, the deck fails on a cell without
       wells, rings or labels.
     - Four cases that must exit non-zero, written with the checker and the deck
       (``check:pin_access``, ``check:hardening_deck``).
   * - R9
     - HG.e equal to the kit's NW.e adds nothing.
     - medium
     - HG.e is 0.40 um. The generator already draws every ntap1 ring with it.
     - The 0.395 um and 0.40 um cases come with the hardening deck (``check:hardening_deck``).
   * - R10
     - With VDD at 0 V and VDDH on, X of LSUP_X1 drifts to VDDH.
     - medium
     - MN5 pulls N2 to VSS whenever N1 is high, so N2B is high and MN3 holds X low.
     - ``signoff run``, spec rows lsup_vdd_off and lsup_vdd_off_current (bench lsup_off at vddh 3.0
       and 3.6 V, -40 and 125 C, tt and ss) on the extracted netlist.

Second review
-------------

A second reading of the plan and the specification raised one case, which we simulated before
fixing it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - result
     - fix
     - covered by
   * - 4.1
     - LSUP_X1 keeps X high when VDD is turned off while A is high. MP2 holds N2 at VDDH, MP1 is off
       and MN1 leaks more than MP1, so N1 stays low and MP3 holds X high. The locked rows start every
       node at 0 V and miss it.
     - held on the planned circuit (tt, 25 C, 1.2 / 3.3 V, ngspice on the schematic: N1 at 0.04 V
       and X at 3.3 V after 10 ms)
     - A stack of three hv PMOS from VDDH to N1, MP7 and MP6 as diodes and MP5 gated by VDD. With VDD
       on, the stack carries nanoamperes. With VDD off, it lifts N1, MN5 clears N2 and X goes low. A
       weak pull-up alone would need a channel several hundred um long, and hv leakage ratios swing
       by three decades over the sections, so neither was used.
     - Own rows lsup_vdd_off_after_high, its current and its 20-sample mismatch row (bench
       lsup_off_high, VDD and A ramped off over 100 us, sampled at 2 ms), and lsup_vdd_off_leak with
       its current (bench lsup_off_leak, 1 nA forced onto N1 and N2 in each direction, from high and
       from 0 V), all in ``signoff run`` on the extracted netlist.
