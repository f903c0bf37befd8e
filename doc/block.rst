Routed block
============

The routed block shows that the cells place, route and pass the kit's DRC and LVS together. It holds
eight channels, each an inverter pair, an isolation cell and a level shifter, so that shifters sit
next to each other and next to lv cells, and a buffer for the isolation enable.

.. list-table:: Ports of ``meso_block``
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``din[7:0]``
     - input
     - 1.2 V data, one bit per channel
   * - ``iso``
     - input
     - isolation enable of all eight ISOLO_X1, high holds every shifter input low
   * - ``dout[7:0]``
     - output
     - 3.3 V data
   * - ``VDDH``, ``VSSH``
     - inout
     - supply and ground of the 3.3 V interface class, joined to every LSUP_X1
   * - ``VDD``, ``VSS``
     - inout
     - core supply, Metal5 pins on the power grid

Each channel is ``din`` to INV_X1, a second inverter (INV_X4 in the even channels, INV_X1 in the odd
ones), ISOLO_X1 (D) and LSUP_X1 to ``dout``. BUF_X4 drives ``iso`` to the ISO pins of all eight
ISOLO_X1. ``block/meso_block.sdc`` times every path from an input to an output against a 5 ns
virtual clock with 1 ns input and output delays, 0.1 ns input transitions and a 31.4 fF load
(fan-out 5 of INV_X1 at tt) on each output.

Flow
----

``make`` runs ``python3 -m meso.access`` on the committed LEF files and then ``block/flow.tcl`` in
OpenROAD on one thread, with the committed LEF files and the typical Liberty file, which a user of the
library gets. The steps:

- a floorplan of 96.00 x 70.56 um with a core of 12 rows of ``meso_site`` (86.40 x 60.48 um), whose
  origin sits on whole sites and rows so that the tracks of ``block/tracks.tcl`` are the cells' tracks;
- ``tapcell`` with TAP_X1 as tap and end cap, every 28.8 um staggered between rows;
- ``pdngen`` with Metal1 follow-pins, Metal4 strap pairs (1.2 um wide, 0.6 um apart, 28.8 um pitch)
  over the tap columns and Metal5 straps carrying the VDD and VSS pins;
- VDDH and VSSH pins of 0.8 x 0.4 um on Metal3 at the left edge, the other pins by ``place_pins``
  with inputs at the bottom and outputs at the top;
- global placement, then the shifters placed by the flow (see below), detailed placement and
  ``filler_placement`` with TAP_X1;
- the secondary supply workaround and the non-default rule (doc/template.rst);
- global and detailed routing on Metal2 to Metal5, with a fixed seed and at most 64 iterations.

The flow stops with a line ``flow: STOP:`` and the reason when a step leaves the block unfinished,
among them a detailed route with violations (with their count), a shifter without a legal place, a
tap that lies under no strap column and a port or endpoint that the SDC leaves untimed. ``python3 -m meso.block_gds`` then reads the DEF with
KLayout, draws it on the kit's layers from a layer map written from the kit's layer table, and fills
every placed cell from its own GDS in ``build/gds``. ``python3 -m meso.routed_points`` reads the
router's connections to the pins of ``u_ls0`` from the DEF.

Placement rules
~~~~~~~~~~~~~~~

Three rules come from the first runs of the flow (findings B1 to B3 in doc/design_review.rst).

- A shifter sits on an R0 row with an MX row directly above it, placed R0, so that its VSS edges lie
  on outer VSS rails and its middle rail on the VDD rail the two rows share. The detailed placer of
  26Q2 also put shifters on row pairs that share VSS, so the flow takes the global placer's position
  of each shifter, moves it to the nearest free place on such a pair, fixes it and lets the detailed
  placer place the rest.
- A shifter sits between the Metal4 strap pairs, clear of them by 0.24 um. Where a strap crosses a
  rail, pdngen stacks vias from Metal1 to Metal4 with 1.2 um pads on Metal2 and Metal3 and does not
  look at the cells' shapes, and inside LSUP_X1 those pads join the shifter's own Metal2.
- Every gap in a row is filled. The cells' wells, implants and edge ring strips reach up to 0.58 um
  past their boundary, so two cells one or three sites apart leave spaces below Act.b, pSD.b or
  NW.b. TAP_X1 is the filler until FILL1 and FILL4 exist (release 0.2).

Results
-------

``make block`` on 2026-12-20 at the commit that adds INV_X4 and BUF_X4, with OpenROAD 26Q2
(``build/block/report.txt``):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cells
     - 12 INV_X1, 4 INV_X4, 1 BUF_X4, 8 ISOLO_X1, 8 LSUP_X1, 38 TAP_X1 from ``tapcell`` (24 end caps,
       14 taps), 1177 TAP_X1 as fillers
   * - cell area
     - 2286.15 um² of logic (INV_X1 145.15, INV_X4 67.74, BUF_X4 21.77, ISOLO_X1 193.54, LSUP_X1
       1857.95), 91.93 um² of taps
   * - utilisation of the core
     - 43.8 % for the logic, 45.5 % with the taps, fillers not counted
   * - detailed-route wire length
     - 1562.8 um, of which VDDH 136.0 um and VSSH 140.4 um
   * - detailed-route violations
     - 0
   * - worst setup slack
     - 2.168 ns
   * - ``signoff run``, check routed
     - every row cell used as drawn, LVS 228 devices match, the kit's DRC finds no violation

The core is 5225.47 um². The wire lengths are OpenROAD's ``report_wire_length``.

The shifters' origins in ``build/block/6_final.def`` are at y = 15.12 um (x 8.64, 36.00 and
64.80 um), 25.20 um (64.80), 35.28 um (8.64) and 45.36 um (8.64, 37.44, 64.80), all placed N.

Secondary supplies
~~~~~~~~~~~~~~~~~~

VDDH and VSSH each run from their block pin to the eight shifters on their own wires, never on the
shared rails. The router tapers the rule near pins: of VDDH, 126.9 um are drawn at its own width and
10.1 um are tapered, of VSSH 128.4 um and 13.0 um, with six and seven Via2_DC1B
(``meso.routed_points --wires`` in ``make block`` on 2026-12-20 at the commit that adds INV_X4 and
BUF_X4). Every tapered piece is a
Metal2 wire that starts or ends on a shifter's VDDH or VSSH pin.

The hardening deck on the block GDS (``python3 -m meso.harden`` on 2026-12-20 at the commit that adds
INV_X4 and BUF_X4) finds 22 wells, 8 of them VDDH islands, and 202 devices, and no violation
(doc/hardening.rst).
