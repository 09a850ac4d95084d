itwin user guide
================

itwin measures the setup and hold constraints of sky130_fd_sc_hd sequential cells with ngspice and
writes them as Liberty. You run it from the root of the project with ``make audit``, or with
``itwin characterise`` and its options, and you judge what it wrote with ``make signoff``.

Method
------

Every constraint is found by a search over one data-to-clock skew, judged by the clock-to-output
pushout criterion of "Methodology of calculating dependent timing constraints for libraries of
standard digital cells" (Section III). A probe passes when the output delay is at most
(1 + p) t0, where t0 is the reference delay and p is the kit's ``violation_delay_degrade_pct`` of
the pin's setup and hold arcs divided by 100 (10% in this kit). The two arcs must give the same
value, and a job stops with an error when they differ.

The data pin makes two edges in every probe. The setup edge moves the pin to the captured value
before the clock, and the hold edge moves it back after the clock. The setup skew s is the time of
the clock edge minus the time of the setup edge, and the hold skew h is the time of the hold edge
minus the time of the clock edge, each taken where the ramp crosses the kit's input threshold. A
setup edge and the opposite hold edge bound one data pulse, so the four tables of a pin are measured
in two pairings.

.. list-table::
   :header-rows: 1

   * - Pairing
     - Setup edge
     - Hold edge
     - Captured value
     - Liberty tables
   * - A
     - data rises before the clock
     - data falls after the clock
     - 1
     - setup ``rise_constraint``, hold ``fall_constraint``
   * - B
     - data falls before the clock
     - data rises after the clock
     - 0
     - setup ``fall_constraint``, hold ``rise_constraint``

At every grid point and for each pairing, itwin first finds the relaxed skew R. Both edges are
placed at the larger of 0.3 ns and half the sum of the full-swing clock and data ramps (see
Stimulus), and the skew is doubled until a doubling moves the output delay by less than 0.05 ps, at
most 8 times. The smaller skew of the last two is R, and its delay is the reference delay t0. The
reference is simulated again in the same session for every grid point and pairing before any search
uses it, and it is never taken from a Liberty file.

The independent setup is then searched with the hold edge at R, and the independent hold with the
setup edge at R. These independent values are the ones written to Liberty, which is the convention
of the kit's own tables and of the separate setup and hold checks of STA.

At the study point, which is the centre point of the grid, ``--study`` adds the dependent modes. The
restrained edge is placed at its own independent limit, so it already pushes the output out. The
reference is therefore simulated again with that edge in place, and the searched edge is allowed p
on top of it.

.. list-table::
   :header-rows: 1

   * - Mode
     - Fixed edge
     - Searched edge
     - Reference
   * - Independent setup
     - hold edge at R
     - setup edge
     - t0
   * - Independent hold
     - setup edge at R
     - hold edge
     - t0
   * - Dependent setup
     - hold edge at the independent hold
     - setup edge
     - setup edge at R, hold edge in place
   * - Dependent hold
     - setup edge at the independent setup
     - hold edge
     - hold edge at R, setup edge in place

Stimulus
--------

The deck template ``decks/flip_flop.sp`` holds a title line, the kit models from
``libs.tech/combined`` with the process section named by the corner's first two letters, the
extracted netlist of the cell, the supplies, the input sources and the output load of
``cells.toml``. The voltage and temperature come from the operating conditions of the kit Liberty of
the corner. Every input is driven by two PWL sources in series, and each probe edits them with
``alter``.

Every input is a straight ramp. A transition index T of the kit becomes a full-swing ramp of
T x derate / (upper - lower slew threshold), which is T / 0.6 with this kit's 20% and 80%
thresholds and a derate of 1. The clock makes a priming edge, which stores the old value, the
opposite edge and then the capturing edge. The window leaves room for a setup edge at the reach
before the capturing edge and for a hold edge at the reach after it. The output is given 1.5 ns
plus half a clock ramp to settle after the priming edge, and the same again after a hold edge at
the reach.

On the constrained pin, the first source ramps from the old level to the captured level and places
the setup edge. The second source starts at 0 V and ramps by the opposite swing, which places the
hold edge. The pin voltage is the sum of the two, so the waveform is defined for every pair of
skews. Edges closer than one ramp form a runt pulse that never reaches the rail. When s + h is below
zero the hold ramp starts first, and the pin moves away from its old level in the wrong direction
and returns. Both are valid probes that fail. The reach of the window is the larger of R and 1.1
times the sum of the clock ramp, the data ramp and 0.3 ns, and a skew beyond it is refused with an
error.

The transient step is set per grid point to an eighth of the shorter ramp, kept between 1 and
2.5 ps. The delay and capacitance probes use 5 ps.

Pass and fail
-------------

A probe is judged in two stages. The first stage reads only values that every run has, so a probe
whose output never switches is a clean failure. The crossings are measured only after the first
stage has passed.

.. list-table::
   :header-rows: 1

   * - Check
     - Value read
     - Result when it misses
   * - old level
     - output at the capturing clock edge, within p x VDD of the old value
     - error of the probe
   * - final level
     - output one step before the end of the window, within p x VDD of the captured value
     - failure, "no transition" when the output is still at the old level, otherwise "wrong final
       level"
   * - excursion
     - extreme of the output after the capturing edge, and every crossing of the band around the
       final rail
     - failure "excursion" when the output goes beyond p x VDD of its final rail or leaves the band
       after reaching it
   * - pushout
     - last crossing of the output threshold minus the clock's crossing of its input threshold
     - failure "pushout" when the delay exceeds (1 + p) t0

Any other trouble is an error of the probe, never a failure. Every line that ngspice prints on its
output or its error stream during a probe is scanned for warnings and errors, and one such line
makes the probe an error, so a stimulus that ngspice reinterprets is never measured. A value that
ngspice did not print is an error too. There is one exception. The model cards of some process
sections check their own parameters at every analysis. The session records those lines at its first
analysis, when the deck is loaded, and allows exactly those lines afterwards. Any other line at load
stops the session. The recorded lines are kept as ``model_notes`` in the result file.

Search
------

A search works on a bracket of one failing and one passing skew. When the neighbouring grid point
of the same table has a result, the bracket is placed 10 ps either side of an estimate from it
(extrapolated along the row from two results, or taken from one result, or from the row above).
Otherwise the bracket runs from the relaxed skew R, which is known to pass, down to minus the sum of
the clock ramp, the data ramp and 0.3 ns.

Each end is probed before use. When the passing end fails, the bracket moves up by its width and
the width doubles, and a failing end that passes moves the bracket down in the same way, at most 8
times each. The bracket is then halved until it is narrower than 0.1 ps. A search may use at most 40
probes, counting the probes of the ends.

The search returns the passing end of its last bracket. Only that end was simulated and seen to
work. The failing end lies less than 0.1 ps closer to the true limit, but a table entry there would
be a skew at which the cell was seen to fail.

A search that runs out of probes, cannot form a bracket or receives a result that is neither pass
nor fail stops with an error that names the cell, pin, corner, pairing, grid point and edge. Results
and errors are kept per arc. An arc that fails is left out of the Liberty, with a comment in the
cell that names it and its error, and the other arcs of the cell are still written. A failed
clock-to-output measurement leaves out the whole delay arc of the output.

Sessions and jobs
-----------------

A job is one cell at one corner, and it runs in exactly one ``ngspice -p`` process in its run folder
``build/runs/CORNER/CELL/``. The folder holds the deck, a ``.spiceinit`` that sets
``num_threads=1``, and ``session.log``, which records every command sent and everything ngspice
printed. ``OMP_NUM_THREADS=1`` is set as well, so each job uses one core. The deck loads the models
once, and each probe is a short control script followed by an echoed marker, after which the printed
values are read back. With ``--study`` a second session in ``plain/`` runs the plain kit netlist at
the study point, for comparison only.

Within a job, itwin measures the pin capacitances and the clock-to-output tables. Then, for each
constrained pin, it measures the constraint tables grid point by grid point with both pairings,
followed by the pin's study point when you give ``--study``. The plain netlist session runs last. It
prints a progress line for every finished search. ``result.json`` is written only when the job is
complete, through a temporary name, so a stopped run keeps every finished job.

``itwin characterise`` runs the jobs in a pool of ``--jobs N`` workers (by default, one per core)
and then writes the Liberty files. The cells default to every cell of ``cells.toml`` and the corners
to those of the specification. With ``--resume`` it keeps every job whose ``result.json`` exists
and has no arc that ended in an error, and it runs every other job again. Delete ``result.json`` to
run a finished job again.

``itwin jobs`` prints one command line per job, each with ``--jobs 1 --no-liberty``. You can hand
these lines to GNU Parallel or a Slurm job array, run them from the project root, and then write the
libraries with ``itwin liberty``.

Liberty output
--------------

For each corner, itwin writes one library per cell as ``lib/CORNER/CELL.lib`` and merges them into
``lib/itwin_CORNER.lib``. Every file opens with a comment that says it was generated by itwin and
names the command, the commit, the start and finish of each job, and its core count.

.. list-table::
   :header-rows: 1

   * - Content
     - Source
   * - units, thresholds, slew derate, nominal and operating conditions, voltage map, the
       definition of ``violation_delay_degrade_pct``
     - the header of the kit Liberty of the same corner, copied
   * - index values of every table
     - the index of the kit's own table of that cell, pin and arc at that corner
   * - table templates
     - written by itwin, named by their size and a hash of their variables and index values
   * - area
     - the cell's size in the kit LEF
   * - pins and directions
     - the ports of the netlist, with the directions of the kit LEF
   * - ``pg_pin`` names and types
     - the kit Liberty cell
   * - ``ff`` group and output function
     - ``cells.toml``
   * - pin capacitance
     - measured as charge over swing at the middle transition of the delay grid, rising and
       falling, with ``capacitance`` their mean
   * - ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``
     - measured on the kit's delay grid, as a ``rising_edge`` arc from the clock (``falling_edge``
       for a cell clocked on the falling edge)
   * - ``setup_rising`` and ``hold_rising`` tables (``_falling`` for a falling clock)
     - the independent searches on the kit's constraint grid, with the kit's
       ``violation_delay_degrade_pct``

No value of a kit table enters a written Liberty. Only the index values are taken from the kit
tables, so the kit's entries and yours can be compared point by point.

Every arc that is left out of a library must have a row in ``signoff/pending`` whose key is
``spec:arc:CELL/PIN/TIMING_TYPE/KIND/CORNER``. KIND is ``rise_constraint`` or ``fall_constraint``
for a constraint, and ``delay`` for the clock-to-output arc. ``itwin characterise`` and
``itwin liberty`` write every library and then stop with an error when a left-out arc has no such
row, or when a row of that form names an arc that is now written. You then add or remove the row.

The clock-to-output delay is measured from the clock's crossing of its input threshold to the
output's crossing of its output threshold. The transition is the time between the slew thresholds
divided by the slew derate. The clock makes five edges, so that the cell captures 0, then 1, then 0
again. The data pin moves with a 50 ps ramp, placed half a clock ramp and half a phase after the
threshold crossing of the priming edge and of the edge that captures 1, so it stays clear of the
clock ramps. The phase is the time between clock edges. It starts at 2 ns for the smallest load of
each transition, and at the phase that settled the previous load for every larger load. It doubles,
at most 4 times, until the output is within 1% of VDD of its expected rail at the two later
capturing edges and at the end of the run.

Study report
------------

``itwin study`` writes ``reports/CORNER/study.md`` from the result files of jobs run with
``--study``, and it needs the result file of every cell of ``cells.toml`` at each corner. For each
cell, the report first names the run that measured it (command, commit, start, finish and cores),
then gives the first four tables below for each constrained pin at its study point, and ends with
the budget table of the cell.

.. list-table::
   :header-rows: 1

   * - Table
     - What it gives
   * - setup and hold
     - ``setup_rise``, ``setup_fall``, ``hold_rise`` and ``hold_fall`` with their pairing, each
       independent and dependent, on the extracted netlist and on the plain kit netlist, as in
       Table 1 of "Methodology of calculating dependent timing constraints for libraries of
       standard digital cells" (Section IV)
   * - reference delays
     - per pairing and netlist, the relaxed skew R, t0 at R, and the reference delay of each
       dependent search
   * - sums
     - ``hold_fall + setup_rise`` and ``hold_rise + setup_fall`` in the same four columns, as in
       Table 2 of the same section
   * - step check
     - per pairing and edge, the step, the value found with the step and with half of it, how far
       it moved, the 0.05 ps limit and pass or FAIL
   * - budget
     - probes per independent search and per relaxed-skew search (least, median, most), time per
       probe at the largest grid point, and the wall time of the job

The independent values on the extracted netlist are the centre entries of the written tables. A
dependent value larger than the independent one shows how much the restrained edge at its own limit
costs the searched edge. The reference delay of a dependent search is normally longer than t0,
because the restrained edge at its own limit already pushes the output out by up to p. The plain
netlist columns are a comparison only and never enter a written Liberty.

The step check searches the setup and the hold again to 0.01 ps, from a bracket of 0.2 ps either
side of the found values, with the point's step and with half of it. Each search is judged against the reference
delay of its own step: the one already measured at the point's step, and one simulated at half the
step. A row marked
FAIL means that the step is too coarse at that point, so you should not trust the values of that
pairing. After writing the reports, ``itwin study`` stops with an error when the step check of any
pairing failed or is missing.

The report ends with the kit comparison. itwin interpolates the kit's table at every entry of every
written table and gives the median of the relative errors for constraints and for delays. At
tt_025C_1v80 the report also gives signoff's own figure
``kit_median_error_tt_025C_1v80_constraints_pct``, which is the figure that the specification's goal
bounds. It is read from the report of the last signoff run, ``build/signoff/itwin/report.json``
unless you give ``--signoff-report``, so ``make audit`` runs signoff before ``itwin study``. The ss
and ff corners are marked ``unlike_kit`` in the specification, so their medians are findings and not
gates.
