Release 0.1
===========

Release 0.1 holds the four cells that a first block of level shifters needs, and the routed block
that uses them. Its content is built and signed off except for the items below that stay in
``signoff/pending``. While that list holds a row, the release is not cut.

Cells
-----

Area is signoff's figure (``CELL.area_um2``) and the delay is at tt (1.2 / 3.3 V, 25 °C), 0.1 ns
input transition and fan-out 5 (13.9 fF), after extraction, rising and falling output. Both come
from the clean-clone CI run of commit e1faf6a (doc/ci.rst): the areas from its ``signoff run``, the
delays from the committed typical Liberty file, which that run's check rebuilt found equal to the
one it built and check arcs found within 5 % of fresh ngspice runs. doc/kit_comparison.rst gives the
same delays beside the kit's cells.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - sites
     - area (um²)
     - delay, tt, fan-out 5 (ps)
   * - INV_X1
     - Y = !A
     - 4
     - 9.68
     - A to Y 98.5 / 87.5
   * - TAP_X1
     - well and substrate tie, end cap, filler
     - 1
     - 2.42
     - none
   * - LSUP_X1
     - X = A, 1.2 V in, 3.3 V out
     - 44, two rows
     - 212.89
     - A to X 429.7 / 431.0
   * - ISOLO_X1
     - Y = D & !ISO
     - 10
     - 24.19
     - D to Y 156.8 / 130.1, ISO to Y 191.4 / 159.1

Routed block
------------

From ``make block`` at commit e1faf6a (doc/block.rst), which the CI run repeated with the same
result:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cells
     - 16 INV_X1, 8 ISOLO_X1, 8 LSUP_X1, 38 TAP_X1 placed by ``tapcell``, 1274 TAP_X1 as fillers
   * - core
     - 86.40 x 60.48 um, 12 rows, 5225.47 um²
   * - utilisation
     - 39.3 % logic, 41.0 % with taps
   * - detailed-route wire length
     - 1417.0 um, VDDH 127.9 um and VSSH 124.5 um of it
   * - detailed-route violations
     - 0
   * - ``signoff run``, check routed
     - pass, LVS 224 devices match, the kit's DRC finds no violation
   * - hardening deck on the block GDS
     - no violation

Still pending
-------------

.. list-table::
   :header-rows: 1

   * - row
     - why
   * - ``meso:spec:lsup_static_hot``
     - A measured figure not met: LSUP_X1 draws 221.8 nA at tt and 111.7 nA at ss with VDDH at
       3.6 V and 125 °C, against 100 nA. The VDD-off stack sets it, and the redesign of LSUP_X1 is
       the next change to the cell.
   * - ``weakness:lsup_static_hot_fast``, ``weakness:lsup_vdd_off_margin``
     - Measured weaknesses of the same stack outside the locked rows (430 nA at ff, 125 °C, and a
       0.2 to 0.3 V margin at ss, -40 °C), both for the redesign.
   * - ``compare:sg13g2_LevelUp``
     - ``signoff extract`` cannot extract the kit's level shifter, which lives in the IO library, so
       doc/kit_comparison.rst compares LSUP_X1 with its schematic.
   * - ``crosscheck:half_load_energy``
     - A listed miss of our own energy cross-check, kept as a failing test case.
   * - ``synthesis:lsup_buffer``
     - ABC's buffered script uses LSUP_X1 as a buffer. It gets ``dont_use`` once BUF_X4 gives ABC a
       buffer class (doc/characterisation.rst).
   * - ``cell:*`` of release 0.2
     - INV_X4, BUF_X4, TIE, FILL1, FILL4, LSUP_X4, LSUPEN_X1, LSDN_X1 and ISOHI_X1 are not drawn yet.
   * - ``study:*``
     - The input margin, crosstalk and upset studies are not built yet.
   * - ``phase2:*``
     - Triple-redundant shifters, the 3.3 V tie set and the shuttle test row belong to phase 2.
