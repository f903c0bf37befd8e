Pin access
==========

Every signal pin of a meso-shift cell must offer Via1 access points on at least two Metal2 tracks.
``python3 -m meso.access`` judges this on the committed LEF files in ``make check``, together with
two rules on the pin shapes themselves (every shape inside the cell, every PORT one connected
group) and one on the OBS shapes (inside the cell, but for the edge strips' Metal1 at the side
edges). ``doc/template.rst`` gives the rules it applies and the tracks each pin reaches. This note
keeps the second opinion from OpenROAD's detailed router and its comparison with the checker.

Second opinion
--------------

``block/pin_access.tcl`` reads the kit's technology LEF, ``meso_site`` and the three cell LEFs,
places one INV_X1 (``u_inv``) and one LSUP_X1 (``u_lsup``) of ``block/pin_access.v`` in a small
floorplan, takes the tracks from ``block/tracks.tcl`` and runs ``pin_access`` on one thread with
Metal1 to Metal3 as routing layers. It writes every access point of a cell pin to
``openroad_points.txt`` as ``CELL PIN x y``, in um from the cell origin with the placement undone.
``make pin-access`` runs it twice, then the checker with ``--json``, and prints the comparison of
``python3 -m meso.access_compare``. Two points match when both coordinates agree within 0.005 um.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - die and core
     - (0, 0) to (29.76, 20.16) um, core (0.96, 5.04) to (28.80, 15.12) um
   * - rows
     - ROW_0 at y 5.04 um R0, ROW_1 at y 10.08 um MX, so their shared edge is VDD
   * - ``u_lsup``
     - LSUP_X1 at (1.92, 5.04) um, R0, FIRM, over both rows
   * - ``u_inv``
     - INV_X1 at (24.96, 5.04) um, R0, FIRM
   * - ports
     - Metal2 pins of 0.20 x 0.72 um on the top edge

The core margins are whole sites and whole rows, so a track of the block is a track of the cell.
The second run sets ``SIGNAL_SUPPLIES``, which turns VDDH and VSSH into SIGNAL nets on SIGNAL
terminals as the routed block will have them (review R7), so that the router also reports their
points. With the nets special, it leaves them out.

Results
-------

``make pin-access`` with OpenROAD 26Q2 on the LEF files of commit edb7b04:

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - OpenROAD points (Metal2 x, um)
     - meso.access points (Metal2 x, um)
     - in both
   * - INV_X1
     - A
     - 6 (0.24, 0.72)
     - 6 (0.24, 0.72)
     - 6
   * - INV_X1
     - Y
     - 3 (1.20, 1.68)
     - 3 (1.20, 1.68)
     - 3
   * - LSUP_X1
     - A
     - 8 (3.84, 4.08, 4.32, 4.56)
     - 2 (4.08, 4.56)
     - 2
   * - LSUP_X1
     - X
     - 4 (17.04, 17.52, 18.00)
     - 4 (17.04, 17.52, 18.00)
     - 4
   * - LSUP_X1
     - VDDH
     - 22 (16.56), second run
     - 22 (16.56), Via2
     - 22
   * - LSUP_X1
     - VSSH
     - 22 (16.08), second run
     - 22 (16.08), Via2
     - 22

Every point of the checker was found by OpenROAD. The six points that OpenROAD alone reports on
LSUP_X1 A lie off the track grid, at x = 3.84 um (the centre of the A strap) and x = 4.32 um (half
way between two tracks). The router takes such points when it must, and they cost the neighbouring
track, so the checker does not count them. The signal pins and their points are the same in both
runs.

The same run on the LEF files of commit 04fb384, before the pins were redrawn, gave OpenROAD points
on both track grids for INV_X1 A only (6) and for two points of LSUP_X1 X. The rest lay at half-track
positions, and one on INV_X1 Y at (0.96, 0.63) um had a Via1 whose Metal1 landing reached past a
0.16 um bar. OpenROAD accepts a landing outside the pin wherever its own rule check finds no
violation, while the checker requires it inside.

In the routed block
-------------------

``make block`` at commit e1faf6a routes ``u_ls0``, an LSUP_X1 placed R0 at (64.80, 15.12) um, with
the rest of the block (doc/block.rst). The flow writes the access point that the router's pin access
step preferred for each pin (``build/block/router_points.txt``), and ``python3 -m meso.routed_points``
reads from the DEF where the routed wires actually meet each pin (``build/block/routed_points.txt``).
Both are in um from the cell origin.

.. list-table::
   :header-rows: 1

   * - pin
     - preferred by pin access
     - connection in the routed DEF
     - meso.access points
   * - A
     - (4.08, 2.73)
     - Via1_XY at (4.08, 2.73)
     - 2, the connection among them
   * - X
     - (17.04, 6.93)
     - Via1_XY at (17.52, 6.93)
     - 4, the connection among them
   * - VDDH
     - (16.56, 0.63)
     - Via2_DC1B at (16.56, 4.41), and a Metal2 wire from the pin's upper end at (16.56, 9.45) to
       the VDDH pin of the shifter above
     - 22 Via2 landings, the via's lower cut on one of them
   * - VSSH
     - (16.08, 1.05)
     - Via2_DC1B at (16.08, 6.09), and a Metal2 wire from (16.08, 9.45) to the shifter above
     - 22 Via2 landings, the via's lower cut on one of them

Every via the router placed on the shifter's pins lies on a point that the checker counts. On X and
on both supplies, the detailed router left the preferred point for another one of the checker's
points. The checker judges a Via2 landing of one cut on VDDH and VSSH, and the router placed vias of
two cuts stacked along the pin, the second cut 0.41 um above the first and still on the pin.

Messages and hazards
--------------------

The runs print no error. ORD-2011 says that INV_X1 and LSUP_X1 have no Liberty cell, which pin
access does not need. DRT-0349 appears ten times, once for every ENCLOSURE statement of a cut layer
(Cont, Via1 twice, Via2, Via3, Via4, TopVia1 twice and TopVia2 twice), because the router reads
enclosures only from the via definitions.

- ``pin_access`` crashed with signal 11 when the ports had no pin shapes, so the script places
  Metal2 port pins first.
- ``pin_access`` does not check for overlapping instances, so the placement it prints must be
  checked after a floorplan change.
- The points of a pin are read from the block's list (``dbBlock getAccessPoints``), because
  ``getPinAccess`` and the via list of a point cannot be read through the Tcl or Python bindings of
  26Q2. That list does not tell instances of one master apart, so the script stops when a master
  is placed twice, and the via of each point is not recorded.

For R7, copies of the script showed that with VDDH and VSSH as non-special POWER and GROUND nets the
router stops with DRT-0305, and with the nets SIGNAL but the terminals still POWER and GROUND it stops
with DRT-0307. Only with both changed, as the second run does, does it run through.
