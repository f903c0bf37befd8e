Continuous integration
======================

CI runs ``bash .ci/run`` in a fresh clone. The script installs make from
Debian's packages if it is missing, stops when Magic, KLayout, ngspice,
``signoff`` or the SG13G2 PDK cannot be found, and installs the Python
packages named in ``pyproject.toml`` with pip. It then runs ``make check``,
which builds every cell that is missing or out of date and runs the unit tests.
Last comes ``signoff run signoff/meso.toml`` on the views just built, and its
exit status decides the run. SIGNOFF PASS and SIGNOFF OPEN exit 0, and
``signoff/pending`` is printed after the verdict. HOME is set to an empty
temporary folder when it is unset or empty.

Each step prints its wall time (``date +%s``, so to the second). A whole CI
run must end within 60 minutes on this machine.

Measured times
--------------

Run on 2026-12-20 at 00:34 UTC, on 8 cores, in a fresh clone of commit
``550ee6e`` with ``pyproject.toml``, ``Makefile``, ``.ci/run`` and ``tests/``
added. The device cache (``build/devices``) was empty at the start of each
build from clean.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - wall time
     - result
   * - install
     - ``.ci/run``, first step, HOME unset
     - 6 s
     - passed
   * - library
     - ``make``
     - 5 s
     - INV_X1 and TAP_X1 built, stopped at LSUP_X1 (no recipe)
   * - library, existing recipes
     - ``make CELLS="INV_X1 TAP_X1"``
     - 6 s
     - passed
   * - unit tests from clean
     - ``make check CELLS="INV_X1 TAP_X1"``
     - 10 s (pytest 1.1 s)
     - 81 passed, 2 failed
   * - unit tests, library built
     - ``make check CELLS="INV_X1 TAP_X1"``
     - 2 s
     - 81 passed, 2 failed
   * - unit tests
     - ``make check``
     - 3 s
     - stopped at LSUP_X1 (no recipe)
   * - sign-off
     - ``signoff run signoff/meso.toml``
     - not yet measured
     - not reached

``CELLS`` on the make command line replaces the list read from
``meso/build.py``. We used it to time the tests while ``cells/LSUP_X1`` has no
``layout.py``.

The two failing tests are expected to fail until the code is mended:

- ``test_every_listed_cell_has_a_recipe[LSUP_X1]`` fails because LSUP_X1 is in
  ``meso.build.CELLS`` without a recipe.
- ``test_lef_failure_leaves_no_gds`` fails because ``meso.build.build`` writes
  the GDS before the LEF, so a LEF write that fails leaves the new GDS behind.

The sign-off time is not yet measured because ``make check`` stops at the
LSUP_X1 build, so ``.ci/run`` never reaches the sign-off step. It will be
recorded here from the first run that gets past ``make check``.
