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
     - MN1 is driven by A and MN2 by the input inverter, both full-swing lv signals; both pull-downs
       are 6.0 um wide.
     - ``signoff run``, spec row lsup_low_vdd (bench lsup at vdd 0.9, vddh 3.6, -40 and 125 C, tt and
       ss) on the extracted netlist.
   * - R2
     - The rising input threshold of the first LSUP_X1 lies above 0.65 VDD.
     - high
     - None in the present circuit. MN1 takes A directly, so the rising threshold is set by MN1 against
       MP1 and lies above 0.65 VDD again.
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
       and measured in ``tests/test_islands.py``. ``tests/test_harden.py`` draws both as islands:
       the first fails the hardening deck (HW.a 1.32 um to the VDD well above, HG.e 0.24 um) and the
       corrected one passes. The island is not drawn mirrored across VSS in those tests.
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
     - INV_X1 in the kit's DRC (``signoff run``) and in ``python3 -m meso.access`` (``make check``),
       which finds A on the outer track at x = 0.24 um and on 0.72 um. ``tests/test_harden.py``
       holds an HG.b case at 3.0 um that passes and one at 3.005 um that fails, and the hardening
       deck measures HG.b on every built cell in ``make check``. Its first run found the fix
       incomplete for wide cells (H1 below).
   * - R7
     - OpenROAD stops with DRT-0307 on VDDH and VSSH.
     - medium
     - The LEF keeps USE POWER and GROUND, the block flow sets the nets to SIGNAL before routing.
     - ``block/flow.tcl`` in ``make``, with the LEF files as committed: zero detailed-route
       violations, VDDH and VSSH routed to all eight shifters, and check routed of ``signoff run``
       (LVS and the kit's DRC on the block GDS). The Via2 landing on VDDH and VSSH of LSUP_X1 is
       counted by ``python3 -m meso.access`` in ``make check``.
   * - R8
     - The pin access checker and the hardening deck pass on input that holds nothing to check.
     - medium
     - Cells and pins come from the configuration and Verilog ports, the deck fails on a cell without
       wells, rings or labels.
     - Pin access checker: a LEF stripped of its PIN blocks, a LEF set without LSUP_X1 and a tracks
       file without its Metal2 line exit non-zero in ``tests/test_access.py``, with the cases in
       ``tests/cases/access``. Hardening deck: a GDS with NWell on a wrong layer, one without labels,
       one with MOS devices but no ring and an empty top cell exit non-zero in
       ``tests/test_harden.py``.
   * - R9
     - HG.e equal to the kit's NW.e adds nothing.
     - medium
     - HG.e is 0.40 um. The generator already draws every ntap1 ring with it.
     - ``tests/test_harden.py``: an ntap1 ring at 0.395 um and at the kit's 0.24 um fails, one at
       0.40 um passes, and the first island stack fails on HG.e. The deck finds 0.40 um on every
       built cell.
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

Review of the changed shifter
-----------------------------

The 16-device LSUP_X1 (MN5 and the VDD-off stack MP7, MP6, MP5) went to one more reader, who was
given only the requirements, the plan and the changed circuit, and who ran ngspice on the schematic.
The layout and the code were not part of that reading. Every locked row and every project row passed in those runs. The findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - case and evidence
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - The stack sets the static current, which rises steeply with VDDH minus VDD and with
       temperature: 97 nA at tt, 125 C, 1.2 / 3.3 V, 221 nA at tt, 125 C, 1.2 / 3.6 V, and 430 nA at
       ff, 125 C, 1.32 / 3.6 V (schematic). The locked row samples only the two corners' own
       supplies and passes.
     - medium
     - Not fixed here. A fourth stack device or a longer stack cuts the current 25 to 40 times but
       loses the VDD-off recovery at ss, -40 C, VDDH 3.0 V (see S2), so the stack wants a redesign,
       for instance one VDD-absent signal in the VDDH domain that sees the whole VDD swing.
     - Fixed by the redesign below, which has no path from VDDH into N1. Rows lsup_static_hot (tt and
       ss) and lsup_static_hot_ff, _sf and _fs.
   * - S2
     - With VDD off the stack lifts N1 only to about 1.5 to 1.6 V, and the MP2 and MN5 trip point is
       1.28 V at ss and 1.32 V at sf (-40 C). A uniform hv PMOS threshold shift of 0.25 V, as total
       dose may bring, leaves X at VDDH in lsup_off_high at ss, -40 C, 3.0 V (schematic).
     - medium
     - Not fixed here, for the same reason as S1. Lowering the trip point (MP2 at 0.30 um or a
       wider MN5) would give a weaker stack room, and must be weighed against S3.
     - Replaced by the redesign below (finding V1), whose own row lsup_vdd_off_after_high_margin
       models the shift.
   * - S3
     - MN5 holds N2 low while N1 falls, so at ss, -40 C, 0.9 / 3.6 V the rising delay roughly doubles
       (2.5 ns against 1.2 ns without MN5 and the stack, schematic). No locked row bounds the delay
       at 0.9 V, and lsup_low_vdd still passes.
     - low
     - Accepted. The architecture's 1.38 ns figure at that point no longer applies.
     - ``signoff run``, spec row lsup_low_vdd.
   * - S4
     - With VDD browning out while A is high, VDDH draws 7 to 23 uA at VDD 0.45 to 0.58 V, and 1.22 uA
       remains at VDD 0.36 V (ff, 125 C, schematic). The 1 uA limit is defined at VDD = 0 V only.
     - low
     - Not fixed. The VDD level that counts as off is not stated by the specification.
     - Named in the closing note of this change.
   * - S5
     - LSUP_X1 at 44 sites is 2.2 times the kit's level shifter. The input inverters were enlarged
       (3.84 um and 2.56 um PMOS) to keep the typical delay under 400 ps, which with the plan's sizes
       the schematic meets by a margin that extraction takes away.
     - low
     - Accepted, recorded in the row template note. The post-layout margin is 3 ps (397 ps at tt).
     - ``signoff run``, spec row lsup_tpd_typical.
   * - S6
     - MP5's gate is tied directly to the VDD rail, where the plan ties gates only through a device
       in its TIE cell. The thick gate oxide sees at most 1.32 V there.
     - low
     - Accepted and stated in the schematic comment. The rule is the TIE cell's, which guards thin
       gates against a rail that a supply event can pull high.
     - None needed.

First run of the hardening deck
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - case and evidence
     - severity
     - fix
     - covered by
   * - H1
     - HG.b failed on the inner ring strips of LSUP_X1 (3.516 um ptap1, 3.357 um ntap1) and
       ISOLO_X1 (3.753 um, 3.593 um). With contacts only near the rails, the middle of an inner strip
       lies about 1.5 um plus half the cell width from a contact, so the fix of R6 holds only for
       cells narrower than about 3 um, such as INV_X1 (2.36 um).
     - high
     - A ring tie on each side strip beside each inner strip, with its Metal1 down the cell edge to
       the rail, clear of pin arms on Metal1 tracks 5 and 6. The worst HG.b is now 2.69 um (LSUP_X1)
       and 2.34 um (ISOLO_X1). Pin arms that reach a cell edge are kept to tracks 5 and 6, and a cell
       wider than about 6 um will need a tap inside it.
     - ``python3 -m meso.harden`` in ``make check`` on every built cell, and the kit's DRC and
       abutment check in ``signoff run``.

Pin access probe
----------------

A probe of the committed LEF files before the pin access checker existed read each signal pin's
Metal1 and the Metal2 tracks of ``block/tracks.tcl``, and counted the on-track Via1 positions whose
Metal1 landing (0.21 x 0.29 um in either orientation) lies inside the pin.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - case and evidence
     - severity
     - fix
     - covered by
   * - P1
     - INV_X1 A reached one Metal2 track (x = 0.72), INV_X1 Y none, LSUP_X1 A none (its 0.26 um
       strap is centred at x = 3.78, between the tracks at 3.60 and 4.08) and LSUP_X1 X one
       (x = 17.04). The pin arms were drawn at the Metal1 minimum width of 0.16 um, narrower than
       every Via1 landing, and the arms of LSUP_X1 lay between two Metal1 tracks.
     - high
     - Every pin arm is as tall as the Via1 landing (0.21 um) and centred on a Metal1 track, and the
       output bars of INV_X1 are widened alike. INV_X1 A now reaches x = 0.24 and 0.72, Y 1.20 and
       1.68, LSUP_X1 A 4.08 and 4.56, and X 17.04, 17.52 and 18.00. The cell sizes did not change.
     - ``python3 -m meso.access`` in ``make check`` on every committed LEF, and the planted fault
       pin_moved (LSUP_X1 A moved by half a Metal2 pitch), which ``signoff run`` faults catches.


First routed block
------------------

The first runs of ``block/flow.tcl`` and check routed of ``signoff run`` on its GDS.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - case and evidence
     - severity
     - fix
     - covered by
   * - B1
     - The detailed placer put double-height shifters on row pairs that share VSS (u_ls0 MX at
       y = 20.16 um over rows 3 and 4), where the shifter's VSS edges meet VDD rails.
     - high
     - The flow places each shifter itself on the nearest free place of an R0 row with an MX row
       above it, R0, fixes it, and leaves the rest to the detailed placer.
     - ``tests/test_block.py`` (row pairs, free places at and one unit past a neighbour, the nearest
       place in both orders of the pairs, no place), and check routed.
   * - B2
     - LVS of the block failed: the inner net n2 of three shifters was joined to VDD. pdngen had put
       via stacks from Metal1 to Metal4 on the rails inside the shifters, with 1.2 um pads on Metal2,
       and it does not look at a cell's own shapes. Moving pdngen after placement did not change it.
     - high
     - Shifters are placed only between the Metal4 strap pairs, 0.24 um clear of them. The pairs are
       laid over the tap columns so that the space between them is free of taps on both rows.
     - The flow stops when a tap lies under no strap column, and check routed (LVS: 224 devices
       match).
   * - B3
     - The kit's DRC on the block found Act.b, pSD.b and NW.b where two cells were one or three sites
       apart, in one row or diagonally across a shared rail (three of each in the second run). Cells
       merge their wells, implants and edge ring strips with their neighbours' up to 0.58 um past
       their boundaries, so such gaps leave slivers.
     - high
     - Every gap is filled with TAP_X1 (``filler_placement``), 1274 of them in this block, until
       FILL1 and FILL4 come with release 0.2. doc/template.rst gives the rule for users.
     - Check routed (the kit's DRC: no violation). No cell-level case holds two cells at a gap,
       because the abutment check of ``signoff run`` places cells edge to edge only.
   * - B4
     - The router tapers the non-default rule near pins: 9.0 um of VDDH and 8.5 um of VSSH are drawn
       at the default 0.2 um width, among them the Metal2 links between the pins of stacked
       shifters. Every via of the two nets has two cuts (Via2_DC1B, 12 in all).
     - low
     - Accepted for release 0.1. The tapered pieces are 0.48 to 2.10 um long. Their current has not
       been compared with the kit's Metal2 current density.
     - ``python3 -m meso.routed_points --wires VDDH VSSH`` in ``make``, printed with each run.


Synthesis and pin shapes
------------------------

Faults found by trying the committed views as a new user would (Yosys and ABC on the Liberty files
of commit e098dd2) and by a random draw of 40 faults on copies of the GDS and LEF files, with the
cases added for them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - case and evidence
     - severity
     - fix
     - covered by
   * - L1
     - ``yosys-abc -c "read_lib ..."`` on the typical Liberty file ended with signal 11, and Yosys
       ``abc -liberty`` stopped with "ABC failed with status B". Every template named its variables
       but carried no ``index_1`` or ``index_2``.
     - high
     - ``meso/liberty.py`` writes one template for each index set, with its index values. Both
       files map with ABC.
     - ``python3 -m meso.synthesis`` in ``make check`` on both built files, and
       ``tests/test_synthesis.py`` with the old file kept as ``tests/cases/synthesis/no_index.lib``,
       which fails naming the file.
   * - L2
     - Once ABC reads the files, its buffered script (``abc -constr``) puts seven LSUP_X1 into the
       64-load net of the ``fanout`` module as buffers, at both corners. ABC reads X = A as a buffer
       and ignores ``is_level_shifter``. ``dont_use`` on LSUP_X1 leaves ABC two function classes,
       which it refuses.
     - medium
     - Open. LSUP_X1 gets ``dont_use`` once BUF_X4 (release 0.2) gives ABC a buffer class.
       doc/characterisation.rst gives the reason and what a buffered run should pass until then.
     - The listed miss ``synthesis:lsup_buffer`` (the ``fanout`` buffered case of
       ``tests/cases/synthesis/logic.toml``), which fails the check once it passes.
   * - A1
     - The upper strap of INV_X1's A pin moved 0.775 um left in its LEF, to x = -0.16 um, passed the
       pin access checker. The strap lay partly outside the cell, and the arm still gave two tracks.
     - medium
     - A pin shape past the cell's SIZE box is a miss, printed with the cell, the pin and the
       distance. A supply rail centred on the bottom or top edge and spanning the cell may reach past
       that edge, and shapes of its pin and layer as far as it does.
     - ``tests/cases/access/pin_outside`` (0.160 um), ``left_edge`` (exactly on the edge, passes),
       ``left_past`` and ``right_past`` (0.005 um), the rail and stub cases, and ``largest_reach``
       in both orders.
   * - A2
     - A PORT whose shapes did not touch was read as one pin shape, but a LEF reader takes the shapes
       of one PORT as joined. The LEF of LSUP_X1 had both VSS rails, 10.08 um apart, in one PORT.
     - medium
     - Such a PORT is refused with the cell and pin named. ``meso/lef.py`` writes one PORT for each
       connected group, so LSUP_X1 has two VSS PORTs.
     - ``tests/cases/access/port_apart``, ``port_corner`` and ``port_gap`` (refused), ``port_split``
       and ``port_edge`` (pass), and the checker on every committed LEF in ``make check``.

Review of the redesigned shifter
--------------------------------

The redesigned LSUP_X1 (doc/lsup_circuit.rst: MN1 on A, 6 um pull-downs, a VDD detector K with a
three-PMOS starter and MNF on N2, smaller output devices) went to one reader who had no part in it.
The reader was given the schematic, its device table, the schematic results at every locked corner,
the specification and the project's new rows, and ran ngspice on the schematic. The reading ran while
the first layout of the new circuit was being drawn, so the layout did not wait for it. The reader
confirmed the delay, low-VDD, hot static-current, energy, off-state, power-up, start-up order, slow
ramp and mismatch cases, and found:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - case and evidence
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - ``lsup_off_high`` at ss, -40 C, VDDH 3.0 V with every hv PMOS gate shifted 0.25 V weaker: X is
       still at 3.0 V after 2 ms and VDDH supplies 14.2 uA. N1 floats near -0.1 V after A falls, so
       MP2 is fully on, and MNF only wins once K reaches about 1.5 V, which the starter's 0.27 pA
       takes 12.4 ms to do. The row fails between a 0.15 V and a 0.20 V shift, and passes at VDDH
       3.6 V. ``lsup_off_leak`` fails the same way (24.1 uA).
     - medium
     - Not fixed. A wider MNF loads K and is slower (10.8 ms), a weaker MP2 breaks the delay, energy
       and 0.9 V rows, and a starter strong enough at -40 C draws more than the 100 nA of the hot
       rows at ff. We also tried an inverter on K driving a PMOS that lifts N1 (which does not fight
       MP2): K still does not reach its trip point within 2 ms at VDDH 3.0 V, and at 3.3 V the
       inverter draws 3.3 uA while K passes through it slowly.
     - Own row lsup_vdd_off_after_high_margin, open in ``signoff/pending`` with its figure.
   * - V2
     - With A high and VDD held between about 0.62 V and 0.9 V (ss, -40 C, VDDH 3.6 V), MN1 fights MP1
       and VDDH supplies up to about 100 uA while X stays low.
     - low
     - Accepted. The specification's lowest VDD is 0.9 V, where lsup_low_vdd passes.
     - None. Named in the closing note of this change.


Batch runs and cell edges
-------------------------

Two faults found by running the project from a clean clone of commit 12cdd1b as a batch job runs it
(``env -i`` with TERM unset and an empty HOME) and by reading the committed LEF files.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - case and evidence
     - severity
     - fix
     - covered by
   * - Y1
     - ``.ci/run`` never ended. The synthesis check waited in Yosys' ABC step at 0 % CPU, first in
       ``test_both_corners_map_with_abc`` on the ss file. Without a terminal readline redraws ABC's
       prompt line from its tail once it reaches 79 characters, so Yosys never sees the echo of its
       ``source`` command and does not take the completion marker. The run folder, given to Yosys as
       TMPDIR, was about 100 characters long under pytest and over 36 under ``build/synthesis``.
     - high
     - Yosys gets a scratch folder directly under ``/tmp`` as TMPDIR and COLUMNS=4096, each of which
       alone keeps the prompt line on one screen line. A run that has not finished after 30 s is
       stopped and fails its case, naming the Liberty file and the module. ``.ci/run`` unsets TERM,
       COLUMNS and LINES. doc/characterisation.rst gives the trigger and the runs that showed it.
     - ``tests/test_synthesis.py``: the ``inverter`` module maps with TERM unset and TMPDIR, run
       folder and scratch base over 100 characters; a stand-in for Yosys that never exits gives the
       failed case. Every CI run, without a terminal.
   * - A3
     - LSUP_X1's LEF had a Metal2 OBS (x 9.26 to 9.46 um) reaching 0.145 um below the cell's bottom
       edge, the Metal2 pad of a Via1 centred on the VSS rail. That space belongs to the cell in the
       row below, whose own Metal2 there would short to VSS. The pin access checker judged pin shapes
       only.
     - medium
     - The via sits 0.25 um above the edge, so the cell's Metal2 keeps half of M2.b from the edge.
       The checker refuses an OBS shape outside the SIZE box on any layer but Metal1, and a Metal1
       OBS shape that reaches past a side edge further than the edge strip (0.08 um) or past the
       bottom or top edge.
     - ``tests/cases/access/obs_on_edges`` (exactly on each edge, passes), ``obs_past_edges`` (0.005 um
       past each edge on Metal2, past the top on Metal3, 0.085 um past each side and 0.005 um below on
       Metal1), ``obs_below_row`` (the LEF of commit 12cdd1b), the furthest shape in both orders, and
       the checker on every committed LEF in ``make check``. DRC, abutment, LVS, pex and LEF of
       ``signoff run`` on the moved via.

Drive cells of release 0.2
--------------------------

Finding E3 of the plan's review, and three faults found while INV_X1 was redrawn and INV_X4 and
BUF_X4 were added.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - case and evidence
     - severity
     - fix
     - covered by
   * - E3
     - The row template limits one lv PMOS finger to 0.81 um where the kit's cells use 1.12 um. The
       INV_X1 of commit 773db81 (4 sites, 0.54 / 0.80 um) was 1.28 to 1.30 times slower than
       sg13g2_inv_1 in FO4, mostly through its wiring (doc/lv_cells.rst).
     - medium
     - Gate contacts beside the Activ give PMOS fingers of 0.92 um. INV_X1 has two fingers a side in
       5 sites, INV_X4 four in 7 sites (1.56 times sg13g2_inv_4), BUF_X4 six on one Activ in 9 sites
       (1.50 times sg13g2_buf_4).
     - ``tests/test_width.py`` sums the rule table of every recipe, the three new ones included.
       ``make compare`` of 2026-12-20 at commit 8baad1a, at fan-out 5 and in FO4, tt and ss
       (doc/kit_comparison.rst): every delay of the three cells is within 1.1 times its kit cell. ``python3 -m meso.crosscheck`` reads the
       FO4 delays again from the waves.
   * - C1
     - With INV_X1's input capacitance at 6.28 fF, fan-out 11 is 69 fF, and ISOLO_X1 and
       sg13g2_nor2b_1 no longer settled within their 2 ns windows at ss (98.9 % of VDD). With 3 ns
       windows ngspice 45 ended 21 of 36 ISOLO_X1 runs with "Timestep too small" at their stop time
       and exit status 1, with every measure printed.
     - medium
     - Both cells have 3 ns windows. Every deck ends with ``quit``, and the characteriser fails any
       break-off of the analysis in the log except "Timestep too small" within 1 fs of the stop.
     - ``tests/test_characterise.py``: the message at the stop time passes, 10 ps before it, with
       another reason and in a deck without a stop time it fails. ``make`` characterises every cell.
   * - C2
     - The characteriser read each cell's area from the committed LEF, so a new cell could not be
       characterised before its views were copied, and the area could come from an older layout
       than the extracted netlist.
     - low
     - The area comes from the LEF built with the GDS.
     - ``tests/test_characterise.py`` reads a built LEF and fails on a missing one. signoff's liberty
       check compares the areas of all views.
   * - C3
     - The energy cross-check compared the lsup_energy bench at its fixed 13.9 fF with the record at
       fan-out 5, which became 31.4 fF with the redrawn INV_X1.
     - medium
     - The cross-check runs the bench with the record's fan-out-5 load put in for its ``cload``.
     - ``tests/test_crosscheck.py``: the load is put in, a bench with no or two ``cload`` lines fails,
       and the stand-in cell gives the same energy at 13.9 and 31.4 fF. ``make check``.
