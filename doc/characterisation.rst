Characterisation
================

We characterise every cell with our own ngspice runs on ``build/extracted/<CELL>.spice``, the flat
netlist with wiring capacitance that ``signoff extract signoff/meso.toml`` writes and that signoff's
own model checks simulate. ``meso/characterise.py`` runs the decks, writes one record per cell and
corner to ``build/char/<corner>/<CELL>.json``, and ``meso/liberty.py`` and ``meso/verilog.py`` turn the
records into the committed views. ``make`` rebuilds all of it, and ``make views`` copies the views
into ``lib/`` and ``verilog/``.

A cell with two supplies is characterised as such. Each pin is measured against the supply that
powers it, energy is split by supply pin, and leakage is given per input state and per supply.

Corners and files
-----------------

The corners are those of the locked limits file, with the kit's model sections of the same names.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - VDD
     - VDDH
     - temperature
     - Liberty file
   * - tt
     - ``mos_tt``, ``res_typ``, ``cap_typ``
     - 1.2 V
     - 3.3 V
     - 25 C
     - ``lib/meso_sg13g2_tt_1p20V_3p30V_25C.lib``
   * - ss
     - ``mos_ss``, ``res_wcs``, ``cap_wcs``
     - 1.08 V
     - 3.0 V
     - 125 C
     - ``lib/meso_sg13g2_ss_1p08V_3p00V_125C.lib``

Each Liberty file has a ``voltage_map`` for VDD, VDDH, VSS and VSSH, ``pg_pin`` groups with their
``pg_type``, and ``related_power_pin`` and ``related_ground_pin`` on every signal pin. LSUP_X1 carries
the level shifter attributes (``is_level_shifter``, ``level_shifter_type : LH``, input range 1.08 to
1.32 V, output range 3.0 to 3.6 V, ``level_shifter_data_pin`` and ``input_signal_level : VDD`` on A,
``power_down_function : "!VDDH + VSSH"`` on X). VDD is its ``std_cell_main_rail``. TAP_X1 has its
area and supply pins only, and ``dont_use`` and ``dont_touch`` keep synthesis from mapping to it.
Inputs carry ``max_transition`` and outputs ``max_capacitance`` at the largest slew and load of the
tables, so that no tool extrapolates beyond what was simulated.

The Verilog models take their ``specify`` delays from the tt file at the 0.1 ns slew and fan-out 5.
Supply ports are declared under ``ifdef USE_POWER_PINS``.

Thresholds and indices
----------------------

Delays are measured from 50 % of the input pin's supply to 50 % of the output pin's supply, and
slews from 10 to 90 % of the pin's own supply. LSUP_X1's input edges therefore swing VDD and its
output edges VDDH. The input is a straight ramp, so a 10 to 90 % slew s is a ramp of s / 0.8 from
rail to rail.

- Index 1 is the input slew: 0.02, 0.1 and 0.4 ns. Where a table bends, midpoints are added (below).
- Index 2 is the output load: fan-out 1, 5 and 11 of INV_X1's input capacitance at that corner,
  after the load definition of the test chip in section 2.5.1 of the reference thesis (Study on
  Improving the Performance of LSIs for ASICs). The capacitance is measured first at each corner,
  with INV_X1 driving a second INV_X1 and A ramped at 0.1 ns. It is the larger of the rising and
  falling charge over swing. The Liberty header comment gives it and the three loads.

Templates
---------

Each index set of a file has one ``lu_table_template`` and one ``power_lut_template``, which carry
``index_1`` and ``index_2`` besides their variables. A template is named by its shape (``delay_7x3``,
``energy_5x3``), and index sets that share a shape are numbered (``delay_3x3_1``, ``delay_3x3_2``).
ABC's Liberty reader stops with signal 11 on a template without index values, which was the form
of both files up to commit ab71a84. The typical file of that commit is kept as the failing case
``tests/cases/synthesis/no_index.lib``.

Slew refinement
---------------

After the three base slews, each segment between two neighbouring slews is tried at its midpoint,
at all three loads. When a delay or transition at the midpoint lies off the straight line between
its neighbours by more than 2 % and by more than 1 ps, the midpoint stays in the table and its two
new segments are tried in turn, the widest first. A cell stops at seven slew points, and no more
midpoints are simulated than there is room for. In the make run of commit 7f44bf1, INV_X1 took
seven points at tt and six at ss, where its output transition is set by the load at the fast slews
and follows the input above them. LSUP_X1 kept the three base slews at both corners.

Cells with more than one input
------------------------------

Arcs and their senses come from the output's Liberty function. A function that is not unate in an
input, or an input that moves no output, stops the characterisation. Every other input is held by
its own DC source at a level at which the arc switches, so for ISOLO_X1 ISO is low on the arc from
D to Y and D is high on the arc from ISO to Y. Where several such levels exist, each is run and the
table keeps the slowest, with that state's slew and energy, and the pin keeps its largest
capacitance. No cell of the library has more than one such level yet.

The input capacitance of D is larger with ISO low than with ISO high, because the Miller charge of
the NAND's D transistors follows Y_N only while ISO is low. The Liberty file gives the value with ISO
low, the state in which D switches Y. ISOLO_X1 carries ``is_isolation_cell``,
``isolation_cell_enable_pin`` on ISO and ``isolation_cell_data_pin`` on D. The arcs carry no ``when``
condition, and no attribute names the active level of ISO.

Energy and leakage
------------------

Each transient has a rising and a falling input edge, each followed by a window in which the output
settles to within 1 % of its swing (2 ns for INV_X1, 6 ns for the shifters). A run that has not
settled at the end of a window stops the characterisation. For each supply pin the energy of an
edge is the supply voltage times the charge drawn over the window, less the static current of the
state after the edge over the same time. The static current comes from the leakage operating
points, because the supply current of the transient rings from step to step after an edge (by up
to 150 nA on VDDH of LSUP_X1), and its value at one time point is no measure of leakage. On the edge where the output rises, the load's C·V² is taken
off the energy of the output pin's supply, so that ``rise_power`` plus ``fall_power`` is the energy
the cell itself spends in a cycle. Tables are given per supply pin with ``related_pg_pin``, so
LSUP_X1 has VDD and VDDH tables on the arc from A to X.

Leakage is one operating point per input state. Each supply pin's leakage is its voltage times the
current it delivers. The input source's gate current is not counted. ``cell_leakage_power`` is the
largest total over the states.

Runs
----

Every ngspice run has its own folder under ``build/char``, its own ``.spiceinit`` with one thread,
and the runs share the cores through a pool of ``nproc`` workers. Nothing is limited in seconds.
A run that exits non-zero, prints no value for a measure, or prints a line the parser can't read
stops the characterisation with the cell, corner and arc in the message.

The maximum time step is 2 ps. With 1 ps, ngspice 45 aborted 23 of 30 shifter runs at their stop
time ("Timestep too small"), and with 0.5 ps and 2 ps none, while delays and slews agreed within
0.03 ps between 0.5 and 2 ps.

Checks on the figures
---------------------

signoff's arcs check simulates delays, slews, pin capacitance, energy and leakage again. Two
figures are not simulated again by it, and ``python3 -m meso.crosscheck`` (run by ``make check``)
compares each with a second calculation at one point:

- the reference capacitance that sets the loads, against charge over swing integrated in Python
  from a transient of INV_X1 at tt,
- the VDDH energy of LSUP_X1 at tt, 0.1 ns and fan-out 5, against C·VDDH² of the load plus the
  VDDH energy of the same transient with the load removed.

The capacitance must agree within 2 %. The rebuilt energy may lie 1 % below and 15 % above the
characterised one, because the cell's own VDDH energy falls as the load grows, so the unloaded
run always reads high. In ``make check`` at commit e21ce56 the check printed 0.9425 pJ rebuilt
(0.1519 pJ of load C·VDDH² and 0.7906 pJ unloaded) against 0.8781 pJ characterised, a ratio of 1.073,
and the reference capacitance agreed to 0.1 % (2.789 fF both ways). The band fails a factor of 2 on
either edge, swapped supplies, and a load energy left in or taken off twice. It does not fail a
record that keeps half of the load's C·V², which stands as a listed miss in ``signoff/pending``.

The internal energy per cycle of LSUP_X1 is also a row of the specification (lsup_energy), measured by
our own testbench ``benches/lsup_energy.sp``. The bench drives A with a 0.1 ns slew, loads X with
13.9 fF and integrates the current from VDD and VDDH over one 6 ns window per edge. Each window is
reduced by the static current of the state after its edge, taken from an operating point, and the
rising output by the C·V² charged into the load, which is the characteriser's own definition.
``python3 -m meso.crosscheck`` runs the bench on the extracted netlist at tt and requires its total,
and its VDD share, to lie within 2 % of the sum of the record's rise and fall energies at 0.1 ns and
fan-out 5. The total fails a load C·V² left in or a wrong scale. The VDD share fails one edge's energy
used for both, because the two edges draw almost the same total but not the same VDD share. A bench
whose X does not end within 10 % of each rail prints no figure, and the check fails.

Synthesis
---------

``python3 -m meso.synthesis`` (run by ``make check`` on both built Liberty files) maps each module
of ``tests/cases/synthesis/logic.v`` with Yosys and ``abc -liberty``, once with ABC's default
script and once buffered, that is with ``-constr`` (INV_X1 as driver, 13.9 fF load) and a 200 ps
target. Each run has its own folder under ``build/synthesis``. A Liberty file that Yosys or ABC
cannot use stops the check with the file named. A Yosys run that has not finished after 30 s is
stopped with ABC, and its case fails with the Liberty file, the module and the script named. The
longest run measured took 0.38 s (buffered ``fanout`` on the tt file, 8 cores shared with a
characterisation run, commit 12cdd1b).

.. list-table::
   :header-rows: 1

   * - module
     - logic
     - cells allowed
   * - ``inverter``
     - y = !a
     - INV_X1, which must be used
   * - ``and_not``
     - z = b & !iso
     - ISOLO_X1, which must be used
   * - ``buffers``
     - a chain of buffers and double inversions, and a feed-through
     - none
   * - ``fanout``
     - 64 outputs y[i] = b[i] & !a
     - INV_X1, ISOLO_X1

TAP_X1 carries ``dont_use``, so ABC skips it. LSUP_X1 carries no ``dont_use``. ABC reads its
function X = A as a buffer and does not look at ``is_level_shifter``, so only ``dont_use`` would keep
it out. With it, though, ABC is left with INV_X1 and ISOLO_X1, and it refuses a library of fewer
than three function classes ("Library with only 2 cell classes cannot be used"). Neither file could
then be used on its own. The default script places no buffer, so LSUP_X1 stays out of every module
with it. The buffered script does use it, seven LSUP_X1 in the 64-load net of ``fanout`` at both
corners (CI run of commit b002c66), and this stands as the listed miss ``synthesis:lsup_buffer`` in ``signoff/pending``.
LSUP_X1 gets ``dont_use`` once BUF_X4 gives ABC a buffer class. Until then a buffered run should
read the kit's Liberty file as well and pass ``-dont_use LSUP_X1`` to Yosys' ``abc``. With the
kit's typical file beside ours, the buffered ``fanout`` maps to the kit's sg13g2_nor2b_1 and
buffers with or without that option (Yosys 0.69 on the files of commit b002c66, outside
``make check``).

Runs without a terminal
~~~~~~~~~~~~~~~~~~~~~~~

Yosys 0.69 keeps ABC running as a child process on two pipes. For each module it writes
``source <scratch>/yosys-abc-XXXXXX/abc.script`` to ABC's readline prompt and reads ABC's output
until the completion marker, and it takes the marker only after the echo of that command. Without
a terminal (TERM unset or ``dumb``) readline takes an 80 column screen and redraws a longer prompt
line from its tail, after a carriage return. The word ``source`` then never reaches Yosys, ABC
waits at its next prompt and Yosys waits for more output, both at 0 % CPU. The prompt line is the
scratch base (TMPDIR) plus 43 characters, so a scratch base of 36 characters or more waits.

We reproduced this on 2026-12-20 by starting Yosys alone in ``env -i`` with TERM unset, on the ss
file of commit 12cdd1b and the ``inverter`` module. TMPDIR of 30 to 35 characters finished, and 36
and 45 characters waited until the shell's time-out. The same 45 character TMPDIR finished with
TERM=xterm and also with COLUMNS=4096. An strace of a waiting run showed ABC writing the prompt line
as a carriage return, a ``<`` and the line's last 51 characters, then the marker, and Yosys reading
the marker and going on to read. Through ``meso.synthesis`` with COLUMNS taken out of its
environment, a 105 character scratch base waited until a 5 s bound stopped the run.

``meso/synthesis.py`` therefore gives Yosys a scratch folder made directly under ``/tmp``
(``/tmp/meso-abc-`` and eight characters, 22 in all) as TMPDIR, whatever the project's path and the
caller's TMPDIR, and sets COLUMNS to 4096 in its environment. Each measure alone keeps the prompt
line on one screen line. The short folder makes the line 65 characters long (66 once ABC's prompt
number has three digits), where 79 waits, and readline takes its screen width from COLUMNS when it
has no terminal to ask. ``tests/test_synthesis.py`` maps the ``inverter`` module with TERM
unset, TMPDIR, the run folder and the scratch base all over 100 characters, so only COLUMNS holds
there. A stand-in for Yosys that never exits gives the failed case, and its process is ended.
``.ci/run`` unsets TERM, COLUMNS and LINES, so CI runs the tests as a batch job does.

The comparison with the kit's cells is in ``doc/kit_comparison.rst``.
