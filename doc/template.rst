Row template
============

Every cell of meso-shift sits on the site ``meso_site`` (0.48 x 5.04 um, CLASS CORE, SYMMETRY Y).
A row is twelve Metal1 tracks high. Rows are flipped in pairs, so two rows share either their VSS
or their VDD rail. The level shifters are two rows high and always sit on a pair of rows that share
VDD, so both of their outer edges are VSS.

``meso/template.py`` holds the template. It reads every kit value by rule name from the kit's rule
file (``sg13g2_tech_default.json`` of the KLayout deck, and the kit's rule tables for the few rules
that file leaves out, such as M2.c1) and every hardening value from ``rules/hardening.toml``. The
layer numbers come from the kit's KLayout layer properties by name. The tracks are written once, in
``block/tracks.tcl``.

Tracks and rails
----------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - Metal1 and Metal3 tracks
     - horizontal, pitch 0.42 um, offset 0.21 um (two of the twelve lie under the rails)
   * - Metal2 and Metal4 tracks
     - vertical, pitch 0.48 um, offset 0.24 um (one at the centre of each site)
   * - VDD and VSS rails
     - Metal1, 0.44 um wide, centred on the row edges
   * - VDDH and VSSH pins
     - Metal2, 0.26 um wide, centred on one Metal2 track each, ending 0.36 um inside the outer edges
   * - signal pins
     - Metal1, each with Via1 access points on at least two Metal2 tracks

Rail width
~~~~~~~~~~

The rails are 0.44 um wide, as in the kit's own cells and in its power grid script. The kit gives a
Metal1 current density limit of 1 mA per um of width for lines wider than 0.36 um (SG13G2 Process
Specification, section 2.15, 11 years at 105 C), so one rail may carry 0.44 mA of average current.

We check this against a row of X4 cells. An X4 inverter of the kit has an input capacitance of
11.2 fF (sg13g2_inv_4, typical Liberty). Driving five such inputs with about 10 fF of its own drain
and 10 fF of wire, one cell switches about 76 fF. Toggling on every cycle of a 100 MHz block clock at
1.2 V, it draws C V f = 9.1 uA on average. The block's straps are placed at the kit's grid pitch of
75.6 um, so one strap feeds the rail for 37.8 um on either side. With X4 cells of about 2.9 um, that
is 13 cells or 0.12 mA, a quarter of the limit. The resistive drop along the same half pitch, with
0.115 ohm per square of Metal1, stays below 1 mV.

Edge profile and rings
----------------------

Every cell has the same profile at its left and right edges, so any two cells abut in any flip. All
values follow from the rule table at build time.

.. list-table::
   :header-rows: 1

   * - shape
     - place
     - set by
   * - ptap1 strip, 0.36 um
     - centred on the side edge, from the VSS rail up to 2.28 um
     - HG.a, NW.f from the NWell band
   * - ntap1 strip, 0.36 um
     - centred on the side edge, from 2.92 um up to the VDD rail
     - HG.a, HG.e inside the band
   * - ptap1 under VSS, ntap1 under VDD
     - centred on the row edges, contacts every site boundary
     - HG.a
   * - lv NWell band
     - from 2.52 um to 0.58 um beyond the VDD edge, and 0.58 um beyond each side edge
     - HG.e around the edge and rail ntap1 strips
   * - edge contacts
     - on the side strips, 0.34 um from each rail
     - one contact space clear of the rail contacts of a row across the rail
   * - ring ties
     - on the side strips beside the inner strips, at 1.895 um (ptap1) and 3.145 um (ntap1), Metal1
       down the edge to the rail
     - HG.b, and M1.b to a pin arm on Metal1 track 5 or 6 that reaches the edge

The band reaches 0.58 um beyond the cell edges rather than the planned 0.31 um, because the rail and
edge ntap1 strips stick out 0.18 um and HG.e asks for 0.40 um of NWell around them in a lone cell.
Abutted bands merge, since they carry the same net.

Each ptap1 group is closed by a ring drawn with the kit's substrate marker (Substrate, labelled
``sub!`` on TEXT) and each NWell carries the ``well`` label, so the kit's KLayout LVS also extracts
the rings as ptap1 and ntap1. The inner strips have no contacts, so Metal1 crosses them and joins an
NMOS gate to its PMOS gate. Gate poly never crosses a ring. HG.b bounds the distance along a ring
from any point to a contact. With contacts near the rails only, the middle of an inner strip lies
about 1.5 um plus half the cell width from the nearest one, so every cell wider than about 3 um broke
HG.b (the hardening deck found 3.75 um in ISOLO_X1 and 3.52 um in the first LSUP_X1). A ring tie beside
each inner strip brings it to 2.34 um in ISOLO_X1 and 2.75 um in LSUP_X1. The tie's Metal1 runs along the
cell edge between the rail and the tie, so the outer Metal2 tracks give no Via1 access there, and
pin arms that reach a cell edge must lie on Metal1 track 5 or 6 (2.31 and 2.73 um from the VSS edge).
A cell wider than about 6 um will need a tap inside it.

Signal pins
~~~~~~~~~~~

A signal pin is a Metal1 strap on the device column it serves, with an arm on a Metal1 track that
reaches across the next Metal2 tracks. The arm is as tall as the Via1 landing of the kit's via
definitions (V1.a plus V1.c on both sides, 0.21 um), so a router can drop a Via1 anywhere along it.
A minimum-width arm (0.16 um) is too narrow for any of the kit's Via1 landings. Arm heights and
their tracks come from ``block/tracks.tcl`` and the rule table at build time.

``python3 -m meso.access`` (run by ``make check`` on the committed LEF files) counts for each signal
pin the Via1 positions on a Metal1 and a Metal2 track whose Metal1 landing lies inside the pin and
whose Metal2 landing, grown along its track to the Metal2 minimum area, keeps the Metal2 spacing to
the cell's other Metal2, to a wire on each neighbouring track and half the spacing to the cell edge,
so that an abutted neighbour keeps the other half. Each signal pin needs points on two Metal2
tracks. VDDH and VSSH need a Via2 landing on a Metal3 track. The cell widths are whole Metal2
pitches and the heights whole Metal1 pitches, so a mirrored or flipped cell sees the same tracks.

The checker also judges the pin shapes on their own. A pin shape must lie inside the cell's SIZE
box, and one exactly on an edge is inside. The only exception is a supply rail that spans the cell
and is centred on its bottom or top edge, which the abutting row shares. Shapes of that pin and
layer may then reach as far past that edge as the rail does. Any other reach is a miss, printed
with the cell, the pin and the distance. A LEF reader takes the shapes of one PORT as joined, so a
PORT whose shapes do not form one connected group is refused with the pin named. Two shapes on
one layer join along an edge of positive length, not at a corner, and ``meso/lef.py`` writes one
PORT for each connected group. LSUP_X1 therefore has two VSS PORTs, one for each rail.

The OBS shapes are judged the same way, because neither the placer nor the router compares one
cell's shapes with its neighbour's across a row edge. An OBS shape on any layer but Metal1 must lie
inside the SIZE box. Metal1 may reach past a side edge by the half width of the edge strip's contact
Metal1 (Cnt.a / 2, 0.08 um), which meets the same strip in every neighbour, and not past the bottom
or top edge. A miss names the cell, the layer, the distance and the RECT, one line for the shape of
each layer that reaches furthest past what its side allows. Up to commit 12cdd1b LSUP_X1 had the
Via1 of the VSS tie beside the island centred on the bottom edge, and its Metal2 reached 0.145 um
into the row below. The via now sits 0.25 um above the edge, so its Metal2 keeps half of M2.b
(0.105 um) from the edge, and its Metal1 pad joins the rail from above.

Access tracks in the committed LEF files (``python3 -m meso.access`` at the commit that redrew the
pins, for ISOLO_X1 at the commit that adds the cell, and for INV_X1, INV_X4 and BUF_X4 at the
commit that adds INV_X4 and BUF_X4):

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - Metal2 tracks with a Via1 access point (x, um)
   * - INV_X1
     - A
     - 0.24, 0.72
   * - INV_X1
     - Y
     - 1.20, 1.68
   * - INV_X4
     - A
     - 0.24, 0.72
   * - INV_X4
     - Y
     - 2.16, 2.64
   * - BUF_X4
     - A
     - 0.24, 0.72
   * - BUF_X4
     - X
     - 2.16, 2.64, 3.12
   * - LSUP_X1
     - A
     - 2.64, 3.12
   * - LSUP_X1
     - X
     - 19.44, 19.92
   * - LSUP_X1
     - VDDH, VSSH
     - 18.00 and 18.48, a Via2 landing on each of 22 Metal3 tracks
   * - ISOLO_X1
     - Y
     - 0.24, 0.72
   * - ISOLO_X1
     - D
     - 1.68, 2.16
   * - ISOLO_X1
     - ISO
     - 4.08, 4.56

Device widths in a row
~~~~~~~~~~~~~~~~~~~~~~

With the ring strips placed as above, a gate contact between the Activ and its inner strip leaves
0.97 um for an lv NMOS finger and 0.81 um for an lv PMOS finger. The PMOS finger is bounded by pSD.i
(0.30 um of pSD around the gate) and pSD.d1 to the rail ntap1 strip above it, and by the contact
below it.

A gate contact beside the Activ gives the finger that height back. ``Cell.gate_pad`` joins the
fingers by a poly bar Gat.d off the Activ, in the room that the implant rules leave anyway, and
contacts the bar on a pad past the Activ's left or right end. The fingers may then be 1.08 um
(NMOS) and 0.92 um (PMOS), the kit's cells use 0.74 and 1.12 um. The pad costs width: its contact
sits 0.24 um from the Activ end, so that its Metal1 keeps M1.b to the end column's Metal1, and an
Activ with a pad at the cell edge starts 0.64 um from it. A contact 0.22 um from the Activ (Cnt.e)
moves out along the bar until its Metal1 clears that column's corner, which costs 0.035 um of PMOS
finger (0.885 um).

INV_X1 has two fingers a side with the drain shared in the middle (2 x 0.80 um NMOS, 2 x 0.92 um
PMOS) and its gate pads at the left edge, in 5 sites. Its input rises straight from the NMOS pad to
the PMOS pad, and its output straight from the NMOS drain column to the PMOS one, 0.80 um away.

Isolation cell
--------------

ISOLO_X1 holds three stages in one row, from left to right: the output inverter (MN3, MP3), the NAND2
of D and ISO_N on one two-finger Activ each (MN1 and MN2 in series with D next to Y_N, MP1 and MP2 in
parallel), and the inverter on ISO (MN0, MP0). Every device is 0.54 um (NMOS) or 0.80 um (PMOS) wide.

Gate poly cannot cross the inner ring strips, so every net that joins the NMOS and the PMOS half of
the row crosses the channel between the gate contacts in Metal1. In the channel the runs lie in the
order Y, Y_N, D, Y_N, ISO_N, ISO. Each gate contact sits over the end of a source column that leaves
the other way (to VSS below, to VDD above), and the D contact of the NMOS stack is moved left past
the Y_N drain by its poly bar. Y_N leaves the NAND's NMOS drain on the Metal1 track at 0.63 um, passes
under the D contact and rises beside the output inverter, so the channel needs no Metal2. The pin arms
lie on the Metal1 tracks at 2.31 and 2.73 um and each reaches two Metal2 tracks.

While ISO is high, ISO_N holds MN2 off and MP2 holds Y_N at VDD, so D may sit at any level without a
path from VDD to VSS. The bench ``benches/isolo_iso.sp`` holds ISO high and sets D at VDD/2, at
each rail, and in 1 % steps from rail to rail. Our own rows in ``signoff/meso.toml`` bound Y at
0.1 V and the VDD current at ten times the lower of the two currents with D at a rail. In the
``signoff run`` of the commit that adds the cell they gave:

.. list-table::
   :header-rows: 1

   * - corner
     - Y, D at VDD/2
     - current ratio, D at VDD/2
     - highest current ratio, D swept
     - leakage, D at a rail (lower)
   * - tt (1.2 V, 25 C)
     - 0.06 uV
     - 0.98
     - 1.04
     - 0.10 nA
   * - ss (1.08 V, 125 C)
     - 0.66 uV
     - 1.04
     - 1.07
     - 0.65 nA

The width follows from the Metal1 spacing around that detour: output inverter, the Y_N riser, the
D contact, the NAND and the ISO inverter with Act.b to the edge strip sum to 4.80 um, exactly 10 sites.
The kit's sg13g2_nor2b_1, the same function with its inverter on the data input, is 9.07 um2 on its
3.78 um row. Its input inverter conducts from VDD to VSS while the data input floats near mid-rail,
which is the case an isolation cell must survive, so ISOLO_X1 puts the inverter on ISO instead and
pays one more stage on the ISO path.

Level shifters
--------------

An hv island does not fit in one 5.04 um row, so the shifters are two rows high. LSUP_X1 is laid out
from left to right as:

- the lv input inverter, with its PMOS in the lv NWell band around the middle VDD rail at the left
  edge and its NMOS below it;
- the latch pull-downs MN2 (below the middle rail) and MN1 (above it) in a ringed thick-oxide
  p-substrate column, each with its drain shared between two fingers so N1 and N2 stay light, and
  beside them MN5, MNF and MNK;
- the hv island, an NWell at VDDH centred on the middle rail, with its ntap1 ring outside
  ThickGateOx (HG.e). The upper row holds MP2, the starter diodes MPS1 and MPS2 on one Activ, and
  MP3, and the lower row MP4, MP1 and MPS3, whose gate takes VDD from the middle rail. The output
  pull-downs MN4 and MN3 sit in the ringed p-substrate zone beneath the island;
- a gap of at least HW.a to the lv NWell band at the right edge.

The island keeps 1.0 um (half of HW.a) from each outer VSS edge, so a shifter stacked on itself across
VSS stays legal, and HW.a from the lv NWell bands on both sides, including a neighbour's band that
reaches 0.58 um into the cell. A ptap1 ring closes the island within HG.d, and an extra strip is drawn
over it only where the top rail strip lies farther away. The middle rail crosses the island in Metal1,
and every connection across it is made in Metal2. VDDH and VSSH are vertical Metal2 pins on their own
tracks. Long ring strips that signals cross in Metal1 are tied to VSS by Metal1 straps near the rails
or by a Metal2 strap, so every point of a ring stays within HG.b of a contact.

``needed_width()`` in the recipe sums the rule table along a line through the cell for the chosen
circuit, and the build fails when a drawn cell is narrower (``tests/test_width.py``).

Drawn sizes
-----------

Measured from ``python3 -m meso.build`` on 2026-12-20, at the commit that adds this table (ISOLO_X1 at
the commit that adds the cell, LSUP_X1 at commit e21ce56, INV_X1, INV_X4 and BUF_X4 at the commit
that adds INV_X4 and BUF_X4).

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - size (um)
     - area (um2)
     - kit reference (um2)
   * - INV_X1
     - 5
     - 2.40 x 5.04
     - 12.10
     - sg13g2_inv_1, 5.44
   * - INV_X4
     - 7
     - 3.36 x 5.04
     - 16.93
     - sg13g2_inv_4, 10.89
   * - BUF_X4
     - 9
     - 4.32 x 5.04
     - 21.77
     - sg13g2_buf_4, 14.52
   * - TAP_X1
     - 1
     - 0.48 x 5.04
     - 2.42
     -
   * - LSUP_X1
     - 48
     - 23.04 x 10.08
     - 232.24
     - sg13g2_LevelUp, 95.19
   * - ISOLO_X1
     - 10
     - 4.80 x 5.04
     - 24.19
     - sg13g2_nor2b_1, 9.07

The rule sum for LSUP_X1 gives 22.20 um. The drawn cell rounds the lv column and the whole cell up to
whole sites and puts MP4's drain on a Metal2 track. LSUP_X1 is over the 16 to 24 sites first
estimated, and 2.4 times the kit's level shifter. The island's upper row sets the width, because
the starter's two 2 um diodes lie between MP2 and MP3 (doc/lsup_circuit.rst gives the budget).

Use in a block
--------------

The cells place in ordinary 1.2 V rows of ``meso_site`` that alternate R0 and MX. A block using
them must keep three rules, which ``block/flow.tcl`` applies (doc/block.rst):

- A shifter goes on an R0 row with an MX row directly above it, placed R0 or MY, so that its VSS
  edges meet VSS rails and its middle rail the VDD rail that the two rows share.
- Every gap in a row is filled. Wells, implants and edge ring strips reach up to 0.58 um past a
  cell's boundary, and two cells one or three sites apart, in one row or across a shared rail, fail
  Act.b, pSD.b or NW.b. TAP_X1 fills until FILL1 and FILL4 exist.
- No power-grid via stack lands inside a shifter. LSUP_X1 carries Metal2 across its middle rail (its
  inner nets, and the VDDH and VSSH pins from y = 0.36 um to 9.72 um), and a stack's Metal2 pad on a
  rail there joins it to VDD or VSS.

Secondary supply routing (workaround)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The LEF gives VDDH as USE POWER and VSSH as USE GROUND, as other tools expect of supply pins. The
installed OpenROAD (26Q2) does not route such pins on ordinary wires: its detailed router refuses a
POWER or GROUND net that is not special (DRT-0305) and a SIGNAL net on a terminal whose LEF use is
POWER or GROUND (DRT-0307). As a workaround, ``block/flow.tcl`` sets the VDDH and VSSH terminals of
LSUP_X1 and both nets to SIGNAL in the database before global routing, routes them with the
non-default rule ``hv_supply`` (0.4 um wires on Metal2 to Metal5, vias of two cuts), and sets
terminals, nets and block pins back to POWER and GROUND after detailed routing, so that the written
database and the timing graph see supplies again. The LEF files are never changed.

The step can be dropped, and the nets given to the router as they are, once an OpenROAD release
routes a non-special POWER or GROUND net to terminals of the same use with a non-default rule. A copy
of the flow without the two ``setSigType`` loops shows whether a release does: it must end with no
DRT-0305 or DRT-0307 and with zero violations.
