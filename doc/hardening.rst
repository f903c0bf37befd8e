Hardening deck
==============

``rules/hardening.toml`` is the one table of our own layout rules. The generator draws every cell from
it, and ``meso/harden.py`` checks it on the drawn GDS, so a rule holds because it was measured and not
because a recipe was meant to keep it. ``make check`` runs ``python3 -m meso.harden`` on every cell of
``[library]`` in ``signoff/meso.toml``, and on the routed block's ``build/block/6_final.gds``. The deck
takes any GDS and flattens its top cell. In the block (``make check`` at commit e21ce56) it finds
the 8 VDDH islands among 22 wells, 200 devices and 4711 supply contacts, and no violation. The least
well space between VDD and VDDH is 2.16 um and the greatest distance to a ring contact 2.752 um, as in
LSUP_X1 alone.

Well potentials
---------------

A MOS device is GatPoly over Activ. Activ without poly is a tap: ptap1 inside pSD and outside NWell,
ntap1 inside NWell without pSD. Each NWell gets its potential by connectivity (KLayout's
``LayoutToNetlist``), from its ntap1 through Cont, Metal1, Via1 and Metal2 to a label on Metal1.text
or Metal2.text. A well whose taps reach no label, or two different labels, has no potential and is
reported.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - rule
     - what is measured
     - how
   * - HW.a
     - NWell space between wells of different potential, at least 2.0 um
     - KLayout space check between the wells of each pair of potentials
   * - HG.a
     - width of every ptap1 and ntap1 Activ, at least 0.36 um
     - KLayout width check
   * - HG.b
     - distance along the tap Activ from any point to a contact whose Metal1 reaches the tap's supply
       net, at most 3.0 um
     - shortest path inside the merged tap Activ, cut into rectangles of at most 1 um and crossed at
       every 5 nm grid point of a shared edge; a path is never shorter than the true one and at most
       1 nm longer
   * - HG.c
     - every MOS Activ in a hole of a closed ring of its well's tap type (ptap1 for NMOS, ntap1 for
       PMOS)
     - holes of the merged tap Activ
   * - HG.d
     - greatest gap between an hv island (NWell holding a ThickGateOx PMOS) and its outer ptap1 ring,
       at most 1.0 um
     - distance from points of the island's edge to the ring's inner edge, every 5 nm
   * - HG.e
     - NWell enclosure of every ntap1 outside ThickGateOx, at least 0.40 um
     - KLayout enclosure check; a tap wholly inside ThickGateOx is left to the kit's NW.e1
   * - HL.a
     - greatest distance from any point of a MOS Activ to its ring, at most 5.0 um
     - distance from points of the Activ to the inner edge of the enclosing ring, every 5 nm

Each violation is printed on one line that starts with the rule, the cell and the place in um, for
example ``HG.a LSUP_X1: ring Activ 0.355 um wide, below 0.36, at (10.537, 6.04) um``. Then each rule
prints what it looked at and its worst figure. The exit code is 0 when every rule ran on every file
and found nothing, 1 on a violation and 2 on a file or rule table it could not read or a rule it
could not finish. A GDS with MOS devices but no NWell, no ring or no labelled supply net exits 2, so
a wrong layer map never passes as a clean cell.

Results
-------

``python3 -m meso.harden`` at commit 48f22b0 found no violation (LSUP_X1 at commit e21ce56). The worst
figure of each rule:

.. list-table::
   :header-rows: 1

   * - cell
     - HW.a space (um)
     - HG.a width (um)
     - HG.b path (um)
     - HG.d gap (um)
     - HG.e enclosure (um)
     - HL.a distance (um)
     - MOS Activ
   * - INV_X1
     - one well
     - 0.36
     - 0.93
     - no island
     - 0.40
     - 0.78
     - 2
   * - TAP_X1
     - one well
     - 0.72
     - 1.87
     - no island
     - 0.40
     - none
     - 0
   * - LSUP_X1
     - 2.16
     - 0.36
     - 2.75
     - 0.835
     - 0.40
     - 2.19
     - 15
   * - ISOLO_X1
     - one well
     - 0.36
     - 2.34
     - no island
     - 0.40
     - 0.87
     - 6

The first run of the deck, before the ring ties of doc/template.rst, reported HG.b on the inner ring
strips of LSUP_X1 (3.516 um for ptap1, 3.357 um for ntap1) and of ISOLO_X1 (3.753 um and 3.593 um).
The LSUP_X1 figure agrees with a hand sum along the strips: 1.503 um from the edge contact to the
inside corner of the ring and 2.013 um from there to the middle of the inner strip.

Tests
-----

``tests/test_harden.py`` draws its cases from ``tests/cases/harden/recipes.py`` into pytest's
temporary folder.

.. list-table::
   :header-rows: 1

   * - case
     - passes at
     - fails at
   * - HW.a, two wells of VDD and VDDH
     - 2.0 um
     - 1.995 um
   * - HG.a, one ring strip
     - 0.36 um
     - 0.355 um
   * - HG.b, a spur of the ring
     - 3.0 um
     - 3.005 um
   * - HG.c, a ring with a gap
     - closed
     - 5 nm gap
   * - HG.d, the ring around an island
     - 1.0 um
     - 1.005 um
   * - HG.e, ntap1 ring in its NWell
     - 0.40 um
     - 0.395 um and the kit's NW.e (0.24 um)
   * - HL.a, a device in a large ring
     - 5.0 um
     - 5.005 um

Each length rule also gets two violations of unequal size in either order, and the worst must be
printed. The island stacks of the plan are drawn as islands: the first stack fails (HW.a 1.32 um to
the VDD well of the row above, HG.e 0.24 um) and the corrected one passes. An empty top cell, a GDS
without labels, NWell on a wrong layer, MOS devices without a ring, a garbled or unknown rule table
and a missing file each exit non-zero. The planted fault guard_ring_narrowed (one ring strip of
LSUP_X1 5 nm below HG.a) is caught by ``signoff run`` through the deck's HG.a line.

Limits
------

- HG.a, HG.b and HG.e judge every tap, including the lone tap column of TAP_X1, because every tap
  becomes part of a ring once a row is placed.
- A contact that only touches supply Metal1 counts as connected, as KLayout's connectivity has it.
- Labels on Metal3 and above give no potential.
- Any non-Manhattan tap or Activ stops the deck (exit 2).
- HG.d takes the straight distance from the island edge to the ring's inner edge, not one
  perpendicular to each edge, so an irregular ring can read a smaller gap than one measured straight
  out from the well.
- Finding each device's ring compares it with every hole, so the run time grows with devices times
  holes. A synthetic block of 648 flattened cells took 11 s.
