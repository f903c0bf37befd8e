Continuous integration
======================

CI runs ``bash .ci/run`` in a fresh clone. The script installs make from
Debian's packages if it is missing, stops when Magic, KLayout, ngspice,
OpenROAD, ``signoff``, OpenSTA, Yosys, yosys-abc, Icarus Verilog, tclsh or the SG13G2 PDK cannot be found, and installs the Python
packages named in ``pyproject.toml`` with pip. It then runs ``make check``,
which builds, extracts and characterises every cell that is missing or out of date, places and
routes the block of ``block/`` (after the pin access checker has judged the committed LEF files),
runs the unit tests, the cross-checks of ``meso/crosscheck.py``, the synthesis check
``meso/synthesis.py`` on both built Liberty files, the pin access checker
``meso/access.py`` on the committed LEF files and the hardening deck ``meso/harden.py`` on every
built cell and on the block GDS.
Last comes ``signoff run signoff/meso.toml`` on the views just built, and its
exit status decides the run. SIGNOFF PASS and SIGNOFF OPEN exit 0, and
``signoff/pending`` is printed after the verdict. HOME is set to an empty
temporary folder when it is unset or empty, and TERM, COLUMNS and LINES are unset, so the tests meet
the environment of a batch job on every machine (Yosys once waited forever there, see the synthesis
section of doc/characterisation.rst).

Each step prints its wall time (``date +%s``, so to the second). A whole CI
run must end within 60 minutes on this machine.

Measured times
--------------

Run on 2026-12-20 at 18:32 UTC, on 8 cores, as
``env -i PATH=$PATH PDK_ROOT=$PDK_ROOT HOME= CI=true bash .ci/run`` (no TERM) in a fresh clone of
commit ``bd604ae`` with a copy of the shared folder beside it.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - wall time
     - result
   * - install
     - ``make test-deps``
     - 8 s
     - passed
   * - library, block and tests
     - ``make check`` (builds INV_X1, INV_X4, BUF_X4, TAP_X1, LSUP_X1, ISOLO_X1 and the site view,
       extracts them, characterises them at tt and ss, writes the Liberty and Verilog views, places
       and routes the block and writes its GDS, runs pytest, the cross-checks, the synthesis check,
       the pin access checker and the hardening deck on the cells and the block)
     - 334 s
     - detailed routing 0 violations, 689 passed, 1 listed miss (xfail), cross-checks passed (FO4 of
       INV_X1, INV_X4 and BUF_X4 among them), synthesis 20 runs on 2 Liberty files, 0 failed, 2 listed
       misses (``synthesis:inv_x4``), pin access 13 pins in 5 cells, 0 missed, 0 OBS layers outside
       their cells, hardening deck 6 cell files and the block, 0 violations
   * - sign-off
     - ``signoff run signoff/meso.toml``
     - 122 s
     - SIGNOFF OPEN, every open item in ``signoff/pending`` (spec rows lsup_energy and
       lsup_vdd_off_after_high_margin), check routed passed, faults 5 of 5 caught
   * - whole run
     - ``bash .ci/run``
     - 464 s
     - exit 0

The run stays far inside the 60 minute budget. The spec check, with the 20-sample mismatch row of the
VDD-off bench, is the longest step of the sign-off. Timed alone on commit a74bfd9, the block flow
took 32 s and the hardening deck on the flattened block GDS 84 s, both on one thread.
