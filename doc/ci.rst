Continuous integration
======================

CI runs ``bash .ci/run`` in a fresh clone. The script installs make from
Debian's packages if it is missing, stops when Magic, KLayout, ngspice,
``signoff``, OpenSTA, Yosys, Icarus Verilog or the SG13G2 PDK cannot be found, and installs the Python
packages named in ``pyproject.toml`` with pip. It then runs ``make check``,
which builds, extracts and characterises every cell that is missing or out of date, runs the
unit tests, the cross-checks of ``meso/crosscheck.py`` and the pin access checker
``meso/access.py`` on the committed LEF files.
Last comes ``signoff run signoff/meso.toml`` on the views just built, and its
exit status decides the run. SIGNOFF PASS and SIGNOFF OPEN exit 0, and
``signoff/pending`` is printed after the verdict. HOME is set to an empty
temporary folder when it is unset or empty.

Each step prints its wall time (``date +%s``, so to the second). A whole CI
run must end within 60 minutes on this machine.

Measured times
--------------

Run on 2026-12-20 at 05:17 UTC, on 8 cores, as ``env -u HOME CI=true bash .ci/run`` in a fresh clone
of commit ``7064710`` with a copy of the shared folder beside it.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - wall time
     - result
   * - install
     - ``make test-deps``
     - 3 s
     - passed
   * - library, characterisation and tests
     - ``make check`` (builds INV_X1, TAP_X1, LSUP_X1 and the site view, extracts them, characterises
       them at tt and ss, writes the Liberty and Verilog views, runs pytest, the two cross-checks and
       the pin access checker)
     - 27 s
     - 285 passed, 1 listed miss (xfail), cross-checks passed, pin access 6 pins in 2 cells, 0 missed
   * - sign-off
     - ``signoff run signoff/meso.toml``
     - 57 s
     - SIGNOFF OPEN, every open item in ``signoff/pending``, faults 3 of 3 caught
   * - whole run
     - ``bash .ci/run``
     - 87 s
     - exit 0

The run stays far inside the 60 minute budget. The spec check, with the 20-sample mismatch row of the
VDD-off bench, is the longest step, followed by the arcs and abutment checks.
