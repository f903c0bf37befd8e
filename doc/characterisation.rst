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
settles to within 1 % of its swing (2 ns for the inverters and the buffer, 3 ns for ISOLO_X1 and
sg13g2_nor2b_1, 6 ns for the shifters). A run that has not settled at the end of a window stops the
characterisation. The two gates with a two-transistor stack got the longer window when INV_X1's
redraw raised fan-out 11 to 69 fF, because their output reached only 98.9 % of VDD within 2 ns at
ss with the 0.4 ns slew. For each supply pin the energy of an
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

ngspice 45 can end a transient that has reached its stop time with "Timestep too small", at a time
a fraction of a femtosecond short of the stop and with a step of about 1e-24 s, and then exits
non-zero although every measure holds. With the 3 ns windows it did so in 21 of 36 ISOLO_X1 runs.
Which runs it hits changes with the stop time and the largest step, so no setting avoids it. Each
deck therefore ends its control block with ``quit``, and the characteriser reads every
``doAnalyses`` message of the log itself. Only "Timestep too small" within 1 fs of the deck's stop
time passes, and any other break-off of the analysis stops the characterisation with its time.

FO4 chain
---------

INV_X1, INV_X4, BUF_X4 and the kit's sg13g2_inv_1, sg13g2_inv_4 and sg13g2_buf_4 are also run as a
chain. A 0.1 ns ramp drives five copies of the cell in a row, and each of the first four drives the
next one and three more copies, which are otherwise unloaded. The delay of the third stage, from
50 % of its input to 50 % of its output, is the cell's FO4 delay for each output edge. It is stored
in the record, given in doc/kit_comparison.rst and not written to Liberty.

The maximum time step is 2 ps. With 1 ps, ngspice 45 aborted 23 of 30 shifter runs at their stop
time ("Timestep too small"), and with 0.5 ps and 2 ps none, while delays and slews agreed within
0.03 ps between 0.5 and 2 ps.

Checks on the figures
---------------------

signoff's arcs check simulates delays, slews, pin capacitance, energy and leakage again. Three
figures are not simulated again by it, and ``python3 -m meso.crosscheck`` (run by ``make check``)
compares each with a second calculation at one point:

- the reference capacitance that sets the loads, against charge over swing integrated in Python
  from a transient of INV_X1 at tt,
- the VDDH energy of LSUP_X1 at tt, 0.1 ns and fan-out 5, against C·VDDH² of the load plus the
  VDDH energy of the same transient with the load removed,
- the FO4 delays of INV_X1, INV_X4 and BUF_X4 at tt, against the same chain written again and read
  from its waves in Python, each edge named by the way the third stage's output crosses half VDD.
  They must agree within 2 %. Swapped edges differ by 5 % for INV_X1 and 7 % for INV_X4, and the two
  readings of one run agreed to 0.01 ps in ``make check`` on 2026-12-20 at the commit that adds
  INV_X4 and BUF_X4. The check does not judge BUF_X4's swapped edges, which differ by only 1.6 %.

The capacitance must agree within 2 %. The rebuilt energy may lie 1 % below and 15 % above the
characterised one, because the cell's own VDDH energy falls as the load grows, so the unloaded
run always reads high. In ``make check`` at commit e21ce56 the check printed 0.9425 pJ rebuilt
(0.1519 pJ of load C·VDDH² and 0.7906 pJ unloaded) against 0.8781 pJ characterised, a ratio of 1.073,
and the reference capacitance agreed to 0.1 % (2.789 fF both ways). With the redrawn INV_X1 the
fan-out-5 load is 31.4 fF, and on 2026-12-20 at the commit that adds INV_X4 and BUF_X4 it printed
1.141 pJ rebuilt (0.3418 pJ of load C·VDDH² and 0.7988 pJ unloaded) against 1.034 pJ, a ratio of
1.103, and 6.277 fF both ways. The band fails a factor of 2 on
either edge, swapped supplies, and a load energy left in or taken off twice. It does not fail a
record that keeps half of the load's C·V², which stands as a listed miss in ``signoff/pending``.

The internal energy per cycle of LSUP_X1 is also a row of the specification (lsup_energy), measured by
our own testbench ``benches/lsup_energy.sp``. The bench drives A with a 0.1 ns slew, loads X with
13.9 fF and integrates the current from VDD and VDDH over one 6 ns window per edge. Each window is
reduced by the static current of the state after its edge, taken from an operating point, and the
rising output by the C·V² charged into the load, which is the characteriser's own definition.
``python3 -m meso.crosscheck`` runs the bench on the extracted netlist at tt with the record's
fan-out-5 load in place of its own 13.9 fF (the bench's single ``.param cload`` line) and requires
its total, and its VDD share, to lie within 2 % of the sum of the record's rise and fall energies at
0.1 ns and fan-out 5. The total fails a load C·V² left in or a wrong scale. The VDD share fails one edge's energy
used for both, because the two edges draw almost the same total but not the same VDD share. A bench
whose X does not end within 10 % of each rail prints no figure, and the check fails.

Synthesis
---------

``python3 -m meso.synthesis`` (run by ``make check`` on both built Liberty files) maps each module
of ``tests/cases/synthesis/logic.v`` with Yosys and ``abc -liberty``, once with ABC's default
script and once buffered, that is with ``-constr`` (INV_X1 as driver, 31.4 fF load) and a 200 ps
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
     - INV_X1, INV_X4, BUF_X4 and ISOLO_X1. The buffered run must use BUF_X4 and ISOLO_X1.
   * - ``tree``
     - 256 outputs y[i] = b[i] & !a, buffered only
     - as ``fanout``, and BUF_X4 and ISOLO_X1 must be used
   * - ``nand_bus``
     - 64 outputs y[i] = !(b[i] & a), buffered only
     - as ``fanout``, and INV_X4 must be used (listed miss)

TAP_X1 and LSUP_X1 carry ``dont_use``, so ABC skips them. ABC reads LSUP_X1's function X = A as a
buffer and does not look at ``is_level_shifter``. Without ``dont_use`` its buffered script put seven
LSUP_X1 into the 64-load net of ``fanout`` at both corners (CI run of commit b002c66). ``dont_use``
was left off as long as the library had no buffer, because ABC then had only INV_X1 and ISOLO_X1 and
refuses a library of fewer than three function classes ("Library with only 2 cell classes cannot
be used"). With BUF_X4 in both files the buffered ``fanout`` takes six BUF_X4 and ``tree`` 28, with
two BUF_X4 in series on its critical path at tt (``python3 -m meso.synthesis`` of 2026-12-20 on the
files of the commit that adds BUF_X4).

ABC does not map onto INV_X4. In ``nand_bus`` it puts an INV_X1 at each of the 128 gate inputs that
need an inversion instead of sharing one inverter, so its ``upsize`` step finds no INV_X1 whose load
an INV_X4 would carry better, and it counts no load on an output port (``stime`` gives 0 fF there).
The case stands as the listed miss ``synthesis:inv_x4`` in ``signoff/pending``. INV_X4 enters a
design through a structural netlist, as in the routed block.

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
