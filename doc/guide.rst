itwin user guide
================

itwin measures the setup and hold constraints of sky130_fd_sc_hd sequential cells with ngspice and
writes them as Liberty. You run it from the root of the project with ``make audit``, or with
``itwin characterise`` and its options, and you judge what it wrote with ``make signoff``.

Commands and files
------------------

``make audit`` and ``make test`` are the two commands of the README. The Makefile runs itwin as
``build/venv/bin/python -m itwin.cli``, and the other targets below run one step each.

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
   * - ``make audit``
     - the whole flow: ``signoff extract``, ``itwin characterise --study``, ``itwin verify --split``,
       ``itwin paths``, ``make sample``, ``signoff run``, ``itwin study`` and ``itwin audit``. The
       audit runs after the study even when the study fails, and the target then ends with the
       study's failure
   * - ``make test``
     - the tests (``pytest -q``)
   * - ``make sample``
     - dfrtp_4 at tt_025C_1v80 afresh into ``build/lib``, Liberty path only, for signoff's rebuilt
       check
   * - ``make verify``, ``make verify-sample``
     - ``itwin verify`` on every written value, or its sample at plus and minus B on every committed
       library and on the rebuilt sample
   * - ``make paths``, ``make paths-sample``
     - ``itwin paths`` at every corner, or on the rebuilt tt library and at the study point of the
       committed ff and ss libraries
   * - ``make map``
     - ``itwin map`` on every merged library
   * - ``make signoff``
     - ``signoff run signoff/itwin.toml``, with ``build/venv/bin`` first on the path because the
       fault check runs the tests with ``python3``

Every library and report that itwin writes names the command and the runs that wrote it, and the
libraries say in their header comment that they are generated.

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - ``build/extracted/CELL.spice``
     - extracted netlists
   * - ``build/runs/CORNER/CELL/``
     - one run folder per job, with its deck, the ngspice session logs, the journal,
       ``result.json`` and, while a run works in it, ``run.lock``
   * - ``build/grow/CORNER/CELL/``, ``build/grown/roundN/``
     - the line scans and off-grid checks of a growth, and the run folder of each of its rounds
   * - ``build/map/CORNER/``
     - the Yosys run of ``itwin map`` and the simulation of the mapped netlist
   * - ``lib/CORNER/CELL.lib``, ``lib/itwin_CORNER.lib``
     - one library per characterised cell, and the merged library of a corner
   * - ``grids.toml``
     - the placed and grown constraint grids, written by ``itwin grow``
   * - ``reports/CORNER/study.md``, ``pairs.csv``, ``history.csv``
     - the study report, the least-sum pairs whose direct run passed, and the history bands
   * - ``reports/CORNER/verify.md``
     - the direct-run verification of the written constraints, with the growth's placement and
       off-grid checks
   * - ``reports/CORNER/paths.md``
     - the timed register-to-register paths, OpenSTA against ngspice
   * - ``reports/CORNER/findings.md``
     - the audit of the kit's constraint tables, with the error histograms of flagged tables
       (``CELL_PIN_TIMINGTYPE_EDGE_errors.png``)
   * - ``reports/CORNER/CELL_PIN_PAIRING_sums.png``, ``..._contour.png``
     - the sums against margin, and the contour with the kit's pair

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
most 8 times. The smaller skew of the last two is R.

R alone is not far enough for the independent searches, for two reasons. The output delay settles
before the cell's internal nodes do. At ss_100C_1v60 and (0.2081, 0.01) ns, pairing B, t0 moved
0.004 ps from 600 to 1200 ps, so R was 600 ps, while a node of the master moved 162 mV and the
independent hold 8.9 ps between those two distances, and one doubling further the hold moved
0.3 ps. A grid point whose R stopped one doubling short of its neighbours' then stood 9 ps off its
table. And with a slow data ramp, a hold edge probed below zero comes within one ramp of a setup
edge at R, and the data pulse between them never reaches the rail, so the search would find where a
runt pulse is still captured. The other edge is therefore held at F, which is at least twice R and
far enough that the two data ramps never overlap at any probe down to the failing end of the cold
bracket (see Search). F is the larger of 2R and the clearance minus that failing end. The clearance
is the least s + h at which the two ramps do not overlap. It follows from the input thresholds of
the two edges, and with this kit's 50% thresholds it is one full data ramp, so F is the larger of
2R and Tc + 2 Td + 0.3 ns, where Tc and Td are the full-swing clock and data ramps.

The reference delay t0 is measured with both edges at F. It is simulated in the same session for
every grid point and pairing before any search uses it, and it is never taken from a Liberty file.
The independent setup is then searched with the hold edge at F, and the independent hold with the
setup edge at F. These independent values are the ones written to Liberty, which is the convention
of the kit's own tables and of the separate setup and hold checks of STA.

The data's previous edge matters too. In a hold search it is the setup edge at F, and the cell can
remember whether it came while the storing latch was open or closed. Every hold is therefore searched
in two phases of that edge, and the larger is written:

.. list-table::
   :header-rows: 1

   * - Phase
     - Opposite clock edge
     - Setup edge of a hold search
   * - open (every other search)
     - right after the priming edge has settled
     - at F, while the storing latch is open
   * - closed
     - crosses its threshold F before the capturing edge
     - at Fc, ending 0.3 ns before the opposite clock edge starts

Fc is F plus the share of the full clock ramp before the opposite edge's threshold, plus the share of
the full data ramp after the setup edge's threshold, plus 0.3 ns. The clock holds the level that
follows the priming edge until the opposite edge, so the setup edge comes while the storing latch
is closed and the latch then stays open for F before the capturing edge, as in the open phase. t0
is simulated again with the setup edge at Fc and the hold edge at F, and the hold is searched from
10 ps either side of the open phase's hold. At ss_100C_1v60 and (0.02809, 4.641) ns, pairing A of
dfrtp_4 holds -1324.3 ps in the open phase and -1311.1 ps in the closed one (t0 652.66 and
653.56 ps), and at tt_025C_1v80 and (2.5, 2.5) ns -544.7 and -539.5 ps, in single-point runs at
commit 13e59f3. An opposite edge nearer the capturing edge raises the closed hold a little: at
that ss point by 1.3 ps with the edge 5.5 ns before the capturing edge, the nearest that the data
ramp allows there, at that tt point by 0.16 ps at 6 ns, and at ss_100C_1v60 (0.01, 0.01) ns not at
all down to 1 ns. At 0.5 ns it rose by 14 ps, with a clock low phase close to the kit's minimum pulse
width, which the minimum pulse width arc must cover once it is built.

A setup search has no earlier data edge in its window, because the pin sits at its old level from
the DC operating point through the priming edge. In single-point runs at the same commit, a probe
with one more clock cycle before the priming edge, in which the data moved to its old level either
while the latch was closed or while it was open, gave setups within 0.08 ps of the standard probe's
at ss_100C_1v60 (0.02809, 4.641) and (2.5, 2.5) ns and at tt_025C_1v80 (2.5, 2.5) ns for dfrtp_4 and
(1.5, 1.5) ns for dfbbn_1, in both pairings. Setup searches in both phases are not built, and
``signoff/pending`` lists them.

Some cells remember the data's last edge for microseconds. At
ss_100C_1v60 the node a_651_413 of dfrtp_4, between the two series pull-ups of the master feedback,
floats about 0.19 V above VDD after the data rises, so the pairing A hold at the study point keeps
falling as the setup edge moves farther away. When a relaxation check of a pin moves a value toward
the permissive side (a smaller setup or hold) by 0.05 ps or more, ``--study`` therefore also
searches every grid point of that pin from the DC operating point. Such a probe has no priming edge
and no opposite clock edge: the clock idles until the capturing edge, which keeps its time, and
every other input sits at its held level from t = 0. The hold is searched with no setup edge at all,
so the data sits at its captured value from t = 0, and the setup is searched with the data at its
old value from t = 0 and the hold edge at F. t0 is simulated again from the same start, and each
search runs from 10 ps either side of the written value down to 0.1 ps. The written value and the
DC-start value bound the history band of each entry. At the study point of dfrtp_4 at ss, pairing A,
the DC-start hold is 24.6 ps below the written one and its t0 is 3.3 ps shorter.

A DC-start session serves one pairing. Its deck holds a ``.nodeset`` line for the output at its old
level, and one for every internal node of the extracted cell at the rail nearest its voltage in the
stored state. That state is read from the reference probe with both edges at F at the study point,
just before the capturing clock ramp starts. The output alone would not do, because no node of the
storage loops depends on it, and the operating point would settle in whichever state the iteration
reached. Every probe still checks that the output sits at its old level before the capturing edge,
so an operating point in the wrong state is an error and never a pass. At the study point of each
pairing the job also simulates the reference probe with both edges at F and at 8 F, reads every
internal node at the capturing edge's threshold crossing and reports the node that moves most. The
trigger, the node figures and every DC-start value are kept under ``history`` in ``result.json``,
one entry per pin that has a permissive move.

At the study point, which is the centre point of the grid, ``--study`` adds the dependent modes. The
restrained edge is placed at its own independent limit, so it already pushes the output out. The
relaxed end of the searched edge lies at F, or one clearance (one full data ramp) beyond the
restrained edge where that is farther. At F the restrained edge's own limit was found, so the
reference there is the delay at that limit, while nearer the clock the searched edge still adds to
the pushout. The reference is simulated there with the restrained edge in place, and the searched
edge is allowed p on top of it.

The study point also runs the two margin sweeps of Section IV of "Methodology of calculating
dependent timing constraints for libraries of standard digital cells". In the Dependent-Setup mode
the hold edge is placed at the independent hold plus a margin m and the setup is searched, which
gives the sum iH + m + dS(m). In the Dependent-Hold mode the setup edge is placed at the independent
setup plus m and the hold is searched, for iS + m + dH(m). Unlike the plain dependent modes, every
margin search is judged against t0 at F, the reference of the independent searches, so that every
result is a point of one setup-hold contour, the line where the output delay is exactly (1 + p) t0.
At m = 0 no setup would pass, because the hold edge alone already pushes the output out by p.

The first margin is 1 ps per ns of full data ramp, and at least 1 ps. It doubles until one doubling
moves the searched result by less than 1 ps, or until it has doubled 10 times, in which case the
sweep is reported as stopped at its cap and not as converged. The step with the least sum in either
sweep marks the part of the contour that matters. The window of a pin is the least sum of one sweep:
of the Dependent-Hold sweep for a data input (equation 7 of the methodology paper), and of the
Dependent-Setup sweep for a scan input (equation 8), which ``cells.toml`` names under ``window.PIN``
as ``dependent_setup``. Between that step's two neighbours, 7 more
contour points of each mode are searched at evenly spaced restrained edges.

The sum is flat around its least, so the least-sum step alone places the split between setup and
hold only to tens of ps. A hyperbola with a tilt term is therefore fitted by least squares to the
sum s + h against the difference h - s, first over every contour point between the neighbours and
then again over the 9 points nearest the first fit's least, because one hyperbola follows a wide
window only roughly. Where the contour's slope is -1 the fitted sum has its least. Each fit starts
from three shapes and may take 5000 evaluations of the solver from each. The fit is refused when
none of them converges, when fewer than 6 points lie in the window, when a fitted sum has no least among its
points, or when a fitted contour turns (the sum's slope reaches 1 in size) in the window or among
the nearest points. The least-sum pair is then the contour point
searched with the restrained edge at its fitted value, so the pair itself passes. A direct run in
the window of that search must pass at the pair and fail with either edge 3 ps short.

Every contour search places the searched edge's relaxed end one full data ramp beyond the
restrained edge, and at least F, and that end must pass, or the search stops with an error. The
contour searches run with the tighter integrator settings of the dependent searches.

In the independent modes and in every reference probe the deck refuses data ramps that overlap,
and the probe is an error. Within a dependent search the searched edge may come closer, and the runt
pulse it then forms is a valid probe that fails.

.. list-table::
   :header-rows: 1

   * - Mode
     - Fixed edge
     - Searched edge
     - Reference
     - Overlapping ramps
   * - Independent setup
     - hold edge at F
     - setup edge
     - t0, both edges at F
     - refused
   * - Independent hold
     - setup edge at F
     - hold edge
     - t0, both edges at F
     - refused
   * - Dependent setup
     - hold edge at the independent hold
     - setup edge
     - setup edge at its relaxed end, hold edge in place
     - refused in the reference, a failing probe in the search
   * - Dependent hold
     - setup edge at the independent setup
     - hold edge
     - hold edge at its relaxed end, setup edge in place
     - refused in the reference, a failing probe in the search
   * - Dependent-Setup, margin m
     - hold edge at the independent hold plus m
     - setup edge
     - t0, both edges at F
     - a failing probe
   * - Dependent-Hold, margin m
     - setup edge at the independent setup plus m
     - hold edge
     - t0, both edges at F
     - a failing probe
   * - Contour placement, for the audit at every grid point of the kit
     - hold edge at the kit's hold, or setup edge at the kit's setup
     - the other edge
     - t0, both edges at F
     - a failing probe

Stimulus
--------

The deck template ``decks/flip_flop.sp`` holds a title line, the kit models from
``libs.tech/combined`` with the process section named by the corner's first two letters, the
extracted netlist of the cell, the supplies, the input sources and a load capacitor on every output
of ``cells.toml``. The voltage and temperature come from the operating conditions of the kit Liberty
of the corner. Every input is driven by two PWL sources in series, and each probe edits them with
``alter``.

Each cell of ``cells.toml`` names its clock, the edge that captures and the output that the
constraint probes judge. The load of each output is the smallest load index of the kit's delay
table of that output. A cell with one output gives it as ``load_pf``, and a cell with more gives
every output with its load under ``outputs``. Between probes every input sits at its fixed level
or low, and the clock sits at its idle level, which is low for a rising clock and high for a
falling one.

.. list-table::
   :header-rows: 1

   * - Cell
     - Clock and capturing edge
     - Fixed inputs
     - Outputs and loads
     - Judged output
   * - dfrtp_4
     - CLK, rising
     - RESET_B = 1
     - Q, 0.5 fF
     - Q
   * - dfbbn_1
     - CLK_N, falling
     - SET_B = 1, RESET_B = 1
     - Q and Q_N, 0.5 fF each
     - Q
   * - sdfxtp_1
     - CLK, rising
     - none, side states per pin (see Side inputs)
     - Q, 0.5 fF
     - Q
   * - edfxtp_1
     - CLK, rising
     - none, side states per pin (see Side inputs)
     - Q, 0.5 fF
     - Q

Side inputs
~~~~~~~~~~~

A constrained pin of a cell with more than one data path is measured in side states, which
``cells.toml`` gives under ``sides.PIN`` as a list of tables of input levels. Every search of the
pin runs once in each state, and each written table entry is the larger of the states' values at
that grid point. A side state may also give ``prime``, the levels that inputs (the constrained pin
included) take through the priming clock edge, so that the stored value before the capturing edge is
set. Halfway through the settling after the priming edge those inputs move to their levels for the
capture with a 50 ps ramp, while the clock is still at its active level.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Side states
     - Kind of pin
   * - sdfxtp_1
     - D
     - SCE = 0 with SCD = 0, and with SCD = 1
     - data
   * - sdfxtp_1
     - SCD
     - SCE = 1 with D = 0, and with D = 1
     - data
   * - sdfxtp_1
     - SCE
     - D = 0 with SCD = 1, and D = 1 with SCD = 0
     - select
   * - edfxtp_1
     - D
     - DE = 1
     - data
   * - edfxtp_1
     - DE
     - D = 1 with 0 stored, and D = 0 with 1 stored (primed with DE = 1 and D at the stored value)
     - select

A select pin is measured with its two data sources at opposite levels, so that its edge changes the
captured value. The stored value before the capturing edge, the captured value and the value an
early hold edge would capture all follow from the ``next_state`` of the cell's ``ff`` group,
evaluated at the levels of each state. Loading the cell fails when a side level is not 0 or 1, when
a state sets the clock, a fixed input or the pin itself, when it names an input the netlist lacks,
when the priming edge leaves the stored value unknown, or when the pin's edge does not change the
captured value. The delay tables are measured in the first side state of the first constrained pin,
so that the data pin reaches the storage.

At the study point a pin with side states is probed in every side state at once: a probe passes
only where it passes in each, so every searched limit is the largest over the side states, as the
written table keeps it. The study starts from the written independent values, places F at the
farthest of the side states' own, and simulates each side state's t0 there. A side state that failed
last is run first, so a failing probe mostly costs one run and a passing one a run per side state.
The dependent values, both margin sweeps, the contour, its fit, the direct run at the least-sum pair,
the relaxation and convergence checks and the plain-netlist comparison all use that probe. The
DC-start searches of such a pin are not built, so ``itwin study`` fails when its relaxation check
moves toward the permissive side. ``itwin verify``, ``itwin grow`` and ``itwin audit`` measure it in
each side state and judge the larger value. ``itwin paths`` needs a cell with one constrained pin
without side states.

Every input is a straight ramp. A transition index T of the kit becomes a full-swing ramp of
T x derate / (upper - lower slew threshold), which is T / 0.6 with this kit's 20% and 80%
thresholds and a derate of 1. Every clock ramp takes the slew thresholds of the capturing edge,
because the clock transition of a table is that of the edge it is related to. The clock makes a
priming edge, which stores the old value, the
opposite edge and then the capturing edge. The window leaves room for a setup edge at the reach
before the capturing edge and for a hold edge at the reach after it. The output is given 1.5 ns
plus half a clock ramp to settle after the priming edge, and the same again after a hold edge at
the reach.

On the constrained pin, the first source ramps from the old level to the captured level and places
the setup edge. The second source starts at 0 V and ramps by the opposite swing, which places the
hold edge. The pin voltage is the sum of the two, so the waveform is defined for every pair of
skews. Edges closer than one ramp form a runt pulse that never reaches the rail. When s + h is below
zero the hold ramp starts first, and the pin moves away from its old level in the wrong direction
and returns. Where the deck allows them (see Method), both are valid probes that fail. The reach of
the window is the larger of the farthest placed edge (F, or the relaxed end or restrained edge of a
dependent search) and 1.1 times the sum of the clock ramp, the data ramp and 0.3 ns, and a skew
beyond it is refused with an error.

PWL and measurement times are written to 1 fs (10 significant digits), so two ramps placed exactly
one clearance apart touch without overlapping, even late in a long window. Ramps that overlap by no
more than 1 fs count as apart.

Every probe sets ``option reltol=1e-4 chgtol=1e-17 trtol=1`` and runs ``tran STEP STOP 0 TMAX``
with TMAX 100 ps, so ngspice chooses its own time step below TMAX. The default chgtol of 1e-14 C is
above the charge of every node of the extracted netlist, so with the default the truncation-error
control did nothing and only a tiny fixed step was accurate. STEP is the print step, an eighth of
the shorter ramp kept between 1 and 2.5 ps. The delay and capacitance probes use the same settings
with a print step of 5 ps. The dependent searches and their checks use ``reltol=5e-6
chgtol=5e-19``, because a dependent limit lies where the delay barely moves with the skew. At ff
(0.5 ns, 0.5 ns) the dependent setup of pairing B moved by 0.41, 0.25, 0.14 and 0.08 ps for each
halving of reltol and chgtol from the production settings, while TMAX made no difference. The
convergence check of the study judges both settings (see Study report).

The output delay of a probe is measured by ``meas tran ... trig at=T targ v(q) ... cross=last``,
with T the capturing clock's threshold crossing. ngspice keeps a ``when`` time to 7 significant
digits, which is 10 fs late in a long window, while the difference that trig and targ return keeps
its own 7 digits.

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
     - output one print step before the end of the window, within p x VDD of the captured value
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

Where the captured value is the one the output already holds, no delay exists and the probe is
judged by the still criterion instead (edfxtp_1 DE in pairing B, where DE falls before the clock and
selects the stored value). The output at the capturing clock edge must be within p x VDD of its
rail, or the probe is an error. From the start of the capturing clock ramp to the end of the window,
the highest and lowest output voltage must both stay within p x VDD of that rail, or the probe fails
with "departure". Such an arc has no t0. Its relaxed skew R is the first skew at which both edges
pass, and the independent searches run with the still criterion in place of the pushout criterion.
In the dependent modes the restrained edge alone may already move the output up to p x VDD, so the
reference probe with that edge in place gives its departure from the rail, and the searched edge is
allowed p x VDD on top of it, as a delay reference is recomputed for the pushout criterion. A
restrained edge at its own still limit departs by about p x VDD, so such a reference is taken up to
half of VDD, and past that the stored value has flipped and the reference is an error. The study
report prints such a reference as its departure in mV.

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
Otherwise the cold bracket runs from F, which is known to pass because it is the t0 probe, down to
minus the sum of the full-swing clock ramp, the data ramp and 0.3 ns.

Each end is probed before use. When the passing end fails, the bracket moves up by its width and
the width doubles, and a failing end that passes moves the bracket down in the same way, at most 8
times each. The bracket is then halved until it is narrower than 0.1 ps. A search may use at most 40
probes, counting the probes of the ends. In the independent modes, a bracket that moves below the
cold bracket's failing end can bring the ramps together, and the deck then refuses the probe, so the
search stops with an error.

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
``num_threads=1``, ``session.log``, which records every command sent and everything ngspice
printed, and the journal ``journal.jsonl``. ``OMP_NUM_THREADS=1`` is set as well, so each job uses
one core. The deck loads the models once, and each probe is a short control script followed by an
echoed marker, after which the printed values are read back. With ``--study`` a second session in
``plain/`` runs the plain kit netlist at the study point, for comparison only.

The log is written out at every command, so the last lines of a stopped run show the command it
was in. A session never overwrites a log. An earlier ``session.log`` in its folder is kept as
``session.001.log``, ``session.002.log`` and so on, a higher number being a later session, so a
resumed run keeps the logs of the run before it, and the worker sessions of each pin keep those of
the pins before.

Within a job, itwin measures the pin capacitances and the clock-to-output tables. Then, for each
constrained pin, it places the fixed edge and measures the constraint tables grid point by grid
point with both pairings. With ``--study`` the pin's dependent searches, its relaxation and
convergence checks and the time per probe with the old and new integrator settings follow. The
plain netlist session runs last. ``result.json`` is written only when the job is complete, through
a temporary name, so a stopped run keeps every finished job.

Every finished search is appended to the journal as one JSON line, with the settings it was made
under. These are the commit, the integrator settings and hashes of the job's inputs: the deck, the
netlist's contents, the kit's model section that the deck loads (the process section of
``sky130.lib.spice`` and every file it includes) and the cell's own entry in the cells file, with
``--study`` the plain kit netlist as well. A search here is any step that the job
journals: a pin capacitance, the delay tables of an output, a placement, an independent or
dependent search, one search of a check, the time per probe, and the plain netlist comparison of a
pairing. After each one the job prints a progress line of the form
``N/T searches, about M min left: LABEL``, with the time left in seconds when it is below a minute.
The estimate is the mean time of the searches simulated so far times the searches still to run.

``itwin characterise`` runs the jobs in a pool of ``--jobs N`` workers and then writes the Liberty
files. By default it starts one worker per core that the process may run on, which ``taskset`` or
a scheduler can hold below the machine's count. That count is the one the libraries and reports
record. The cells default to every cell of ``cells.toml`` whose library
``signoff/pending`` does not list as not built (such a cell runs only when you name it with
``--cells``, for a trial), and the corners
to those of the specification. Without ``--resume`` every job it runs starts a new journal. With
``--resume`` it keeps every job whose ``result.json`` exists and has no arc that ended in an error,
and it continues every other job from its journal. A search found there is read back and marked
"(from the journal)" in its progress line, and every other search runs. A journal with an entry
made under other settings is refused with an error that names what changed (for example the
netlist, after one of its capacitors was edited), and that job fails. A last line cut off while it
was written is dropped, so that search runs again. A search that stopped with an error, or a plain
netlist comparison or time per probe that holds an error, is not journalled and runs again. Delete
``result.json`` to run a finished job again.

The commit that a run records is the one checked out. When ``itwin/``, ``decks/``, ``sta/`` or
``cells.toml`` hold uncommitted changes, ``-modified-`` and the first 8 digits of a hash of those
changes are added, so two work trees with different changes record different commits. Resuming
needs a run from the same commit. A run without ``--resume`` moves the job's last journal to
``journal.jsonl.previous`` before it starts a new one, so a forgotten flag does not lose it.

SIGTERM, which a scheduler sends at its time limit, and SIGINT (Ctrl-C) stop a run. itwin then
ends every worker of its pool and every ngspice session of each job, leaves each journal ending
with its last whole line, and exits with status 128 plus the signal number (143 for SIGTERM, 130
for SIGINT). Its last lines name, for every job, whether it finished, was stopped with the count
of searches kept in its journal, or was not started, followed by the command that continues the
run with ``--resume``. A worker that has not ended its job a minute after the signal is killed, so
give a scheduler at least that long between SIGTERM and SIGKILL (``KillWait`` in Slurm). ngspice
runs in a process group of its own, so that Ctrl-C reaches only itwin, which ends it, and a worker
stops its job when the main itwin process is killed. ``itwin grow``, ``itwin verify``,
``itwin audit`` and ``itwin paths`` stop in the same way. ``itwin paths`` keeps no journal, so it
prints the command that runs it again instead.

While a command works in a run folder, it holds an exclusive lock on the file ``run.lock`` there,
which records the process id, host, start time and command of the holder. A second command on
the same folder stops at once with an error that names that process. The lock is released and the
file removed when the command ends, whether it finished, failed or was stopped. A ``run.lock``
that no process holds was left by a run that was killed outright, for example by SIGKILL. The
next run on that folder stops and says so, unless it is given ``--resume``, in which case it
reports the file and takes the lock over. To start that folder afresh instead, remove the file
(``itwin paths``, which has no ``--resume``, needs this).

A long job can spread its constraint grid over more sessions with ``--workers N`` (default 1),
so that one cell at the ss corner does not keep a single core busy for an hour. The job's own
session searches the first column of every row, because each of those points starts its bracket
from the row above. The rest of each row starts only from the points before it in the same row, so
the rows then run side by side in N sessions, one thread each driving one ``ngspice -p`` process in
``worker1/``, ``worker2/`` and so on under the run folder. Every search therefore starts from the
same estimate as in one session, and the results are the same. With ``--study`` the two pairings of
the study point, each with its dependent searches, margin sweeps and contour, run side by side in
two of the sessions, and the relaxation and convergence checks in all of them, since each check
starts from its own baseline value. The capacitances, the delay tables and the time per probe stay
in the job's own session. The DC-start searches of a pin run once its checks are done, in sessions
of their own under ``dc_start_PIN_A/`` and ``dc_start_PIN_B/``, with the N sessions shared between
the two pairings and at least one for each. A job then uses up to N cores, so choose
``--jobs`` times ``--workers`` no larger than the cores you have. ``itwin grow --workers N`` checks
the points between grid points, and ``itwin verify --workers N`` sweeps the written values, in the
same way, since each of those searches starts from the written table.

``itwin jobs`` prints one command line per job, each with ``--jobs 1 --no-liberty``, for exactly the
jobs that ``itwin characterise`` runs with the same options. A cell that ``signoff/pending`` lists as
not built is therefore left out unless you name it, and the note that says so goes to standard
error. You can hand these lines to GNU Parallel or a Slurm job array, run them from the project
root, and then write the libraries with ``itwin liberty``. Add ``--resume`` to a line to continue
its job from its journal.

Liberty output
--------------

For each corner, itwin writes one library per cell as ``lib/CORNER/CELL.lib`` and merges them into
``lib/itwin_CORNER.lib``. Every file opens with a comment that says it was generated by itwin and
names the command, the commit, the start and finish of each job, and the count of cores it could
run on. The comment also states the history of the written setup and hold: each is the independent
value searched with the other data edge at F after a priming clock edge, the most restrictive over
every relaxed distance from F outward, and each hold is the larger of its two phases (see Method).
Where the cell remembers the data's last edge, the study report of the corner gives the history band
(see Study report). These lines are the same in every library.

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
     - ``cells.toml``, where the comment of each cell says how its group was read from the kit's
       Verilog model
   * - pin capacitance
     - measured at the middle transition of the delay grid, rising and falling (see below), with
       ``capacitance`` their mean
   * - ``max_transition`` of every input pin
     - the kit's ``default_max_transition``, capped by the last transition index of the pin's own
       written tables
   * - ``max_capacitance`` of every output with a written delay arc
     - the pin's own rise and fall transition tables, against ``default_max_transition``
   * - ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``
     - measured for every output on the kit's delay grid of that output, as a ``rising_edge`` arc
       from the clock (``falling_edge`` for a cell clocked on the falling edge)
   * - ``setup_rising`` and ``hold_rising`` tables (``_falling`` for a falling clock)
     - the independent searches on the kit's constraint grid, with the kit's
       ``violation_delay_degrade_pct``

No value of a kit table enters a written Liberty. Only the index values are taken from the kit
tables, so the kit's entries and yours can be compared point by point.

Every input pin carries ``max_transition``, which is the kit's ``default_max_transition`` capped by
the last transition index of the pin's own written tables, so STA reports a slew violation instead
of extrapolating a table past its grid. These tables are the delay and constraint arcs that the pin
is the related pin of, and the constraints on the pin itself. A pin with no written table gets the
kit's value alone.

Every output with a written delay arc carries ``max_capacitance``, the least load at which its rise
or fall transition reaches ``default_max_transition``. It is interpolated linearly along the load
axis on the worst row up to the related pin's ``max_transition``, with the row at that limit
interpolated, and it is the last load index when the transition never reaches the limit. An output
whose every delay arc was left out gets no ``max_capacitance`` and carries the comment
``/* no max_capacitance, no delay arc of PIN is written */`` instead. A transition row that is
already above the limit at the first load index stops the library with an error, because a smaller
limit would lie off the measured grid.

Pin capacitance is the charge drawn during the input ramp alone, from its start to its end, divided
by VDD, measured separately for the rising and the falling ramp, with the other inputs idle. Charge
that the cell draws after the ramp, while its internal nodes settle, is left out, because it does
not slow the cell that drives the pin.

Every arc that is left out of a library must have a row in ``signoff/pending`` whose key is
``spec:arc:CELL/PIN/TIMING_TYPE/KIND/CORNER``. KIND is ``rise_constraint`` or ``fall_constraint``
for a constraint, and ``delay`` for the clock-to-output arc. ``itwin characterise`` and
``itwin liberty`` write every library and then stop with an error when a left-out arc has no such
row, or when a row of that form names an arc that is now written. You then add or remove the row.

``itwin liberty --cells`` writes the libraries of the named cells alone, and the merged library of
each corner takes the library of every other cell as it stands in ``lib/CORNER/``. A named cell
without a finished job at a corner stops the command, and so does a run that finds no finished job
at any corner.

The clock-to-output delay is measured from the clock's crossing of its input threshold to the
output's crossing of its output threshold. The transition is the time between the slew thresholds
divided by the slew derate. The clock makes five edges, so that the cell captures 0, then 1, then 0
again. The data pin moves with a 50 ps ramp, placed half a clock ramp and half a phase after the
threshold crossing of the priming edge and of the edge that captures 1, so it stays clear of the
clock ramps. The phase is the time between clock edges. It starts at 2 ns for the smallest load of
each transition, and at the phase that settled the previous load for every larger load. It doubles,
at most 4 times, until the output is within 1% of VDD of its expected rail at the two later
capturing edges and at the end of the run.

An output whose function is the inverted storage variable (Q_N of dfbbn_1) rises when 0 is
captured and falls when 1 is, so its ``cell_rise`` is measured from the edge that captures 0. While
one output is measured on its grid, every other output carries its own load of ``cells.toml``, and
the measured output is set back to its own load afterwards, also when its tables end in an error.

A scan cell carries a ``test_cell`` group after its pins, given in ``cells.toml`` as its own
``ff`` group and the ``signal_type`` of each scan pin. The ``test_cell`` group repeats every signal
pin with its direction and the function of each output, and the ``ff`` group there holds the
function with scan off (``next_state : "D"`` for sdfxtp_1). A ``signal_type`` must be one of the
Liberty test signal types and name a pin of the cell.

The ``ff`` group may hold ``clocked_on``, ``next_state``, ``clear``, ``preset``,
``clear_preset_var1`` and ``clear_preset_var2``, and the first two must be given. A
``clear_preset_var`` must be one of L, H, N, T and X, and it is written only with both ``clear`` and
``preset``. The writer refuses any other group.

Verification
------------

``itwin verify`` checks every written setup and hold value against its own direct runs. For each
value it places the fixed edge at F and simulates t0 again, as the independent search did, and then
sweeps the searched edge from 4 ps below to 4 ps above the written value in 0.5 ps steps. The sweep
is offset by 0.25 ps, so that no probe lands on the value that the bisection returned. The crossing
is where the output delay reaches (1 + p) t0, interpolated linearly between the last failing and the
first passing probe. Where that failing probe is not a pushout (the output never switched, or an
excursion), the failing probe's skew is taken as the crossing, which is the farthest it can lie. A
sweep with no passing or no failing probe, or one that passes and fails more than once, is an error.

A hold is swept in both phases of the data's previous edge, and a value of a pin with side states
in each side state, each against its own t0. The written value is the larger of theirs, so its
crossing is the larger of their crossings. A sweep that passes throughout lies below the written
value and does not bind, but at least one sweep must cross it.

The difference is the written value minus the crossing, so a negative difference means the written
value is optimistic. Each difference must lie within the bound B, the tighter of 3 ps and the larger
of 5% and 2 ps (2 ps for values within 40 ps of zero, 5% between 40 and 60 ps, 3 ps above).
``reports/CORNER/verify.md`` gives the worst difference of each written table and every value, and
names the run and the library (with its hash) that it checked. ``itwin verify`` fails when a value
misses B or its sweep ended in an error. ``itwin verify --report-only`` writes the reports again from the
last results under the build folder and runs nothing. It stops when a result is missing, garbled or
made on a library other than the one that stands now.

With ``--sample``, ``itwin verify`` probes two points of every committed table: the study point,
once at the written value plus B, which must pass, and once at the value minus B, which must fail,
and the centre of the last cell of the grid, off the grid in the last interval of both axes, at the
bilinearly interpolated value plus and minus B in the same way. A hold must pass at plus B in both
phases and fail at minus B in at least one. ``make verify-sample`` runs it on
every committed library and on the sample that ``.ci/run`` has just rebuilt in ``build/lib``.

``itwin grow`` places the constraint index of each written library from measured curvature and
then checks it between its grid points. It first scans each axis at the first and last index of the
other axis, at 12 points spaced geometrically from the fastest ramp to the slowest, and searches the
independent setup and hold of both pairings there to 0.01 ps, each hold in both phases with the larger
kept. At every inner scan point the second
difference f'' of neighbouring results is divided by the tightest bound B of the three values it
is made of (2 ps where one lies within 40 ps of zero), and the largest of these demands over the
four tables and both lines is kept. Between each pair of the kit's own index points, as few points
are placed as keep h^2 |f''| / 8 below B / 2 in every interval of length h, with the demand taken
as linear between scan points and the worst demand of each interval taken. The steps therefore
shrink where the curve bends and grow where it is straight. Each point is placed as far from the
last as the rule allows, rounded down to 0.1 ps, and the rule is then tightened as far as that
count of points still allows, so that the last interval of each span is not left much shorter than
the others. Bilinear interpolation misses a smooth curve by about h^2 |f''| / 8, and the errors of
the two axes can add at a cell centre, so each axis gets half of B. The cell is then characterised
on the placed grid.

At the centre of every cell of the grid, in both axes and in the last interval, ``itwin grow`` then
runs the independent searches of both pairings, each hold in both phases with the larger kept, and
compares each result with the written table interpolated bilinearly, as OpenSTA does. Where a centre misses B, the midpoints of the four edges
of its cell are searched as well, two on each axis. An interval whose edge midpoint misses B is
split at its midpoint. Where the centre misses but no edge midpoint does, the errors of the two
axes add up at the centre, and the interval of the axis with the larger edge error is split (both
where they are equal). Every line-scan value is also compared with the written table at its point,
which lies on an outer grid line. There the table is linear between grid points, so a bend that a
cell centre hides, where the two axes bend opposite ways and their errors cancel, still shows, and
the interval of a scan value that misses B is split as well. No simulation is needed for this,
because the scan values are kept. The cell is characterised again on the grown grid, and the centres of the
new grid are checked, for as many rounds as it takes, while no axis holds more than 24 points.
Every characterisation of a growth is a full pass over the whole index in its own run folder
(``build/grown/roundN``), in the order that CI rebuilds it, because a search's bracket and F depend
on its neighbours and a library pieced together from searches made while the index grew would
differ from the rebuilt one. Every constraint arc that still misses when an axis would pass 24
points is left out of the library, and ``itwin liberty`` writes it only once its row
``spec:arc:CELL/PIN/TIMING_TYPE/KIND/CORNER`` stands in ``signoff/pending`` with the measured error,
which the tool prints. ``itwin grow --resume`` continues a stopped growth from its journals, and
``itwin grow --settle`` leaves out the arcs that missed in the last round of a finished growth
without simulating. A table that is left out is not verified, and ``itwin verify`` stops when a
table is missing from a library without its row. The placed and grown grids are kept in
``grids.toml``, which every later run reads, so the kit's own points always stay in the grid and CI
rebuilds its sample on the committed points without growing. The line scans and off-grid results
are kept under ``build/grow``, and ``itwin verify`` adds them to ``reports/CORNER/verify.md``: the
demand at every scan point, the placed index, and each round with the index points it added. A growth run again on a grown library keeps the result of the earlier run beside
its own, named by its start time, and the report gives every run of a cell, the earlier first.
A cell whose growth result is not under the build folder keeps its section of the earlier report,
which says that it was kept.
Within a growth, a row of ``signoff/pending`` whose arc is written again is only reported, because
the check after the growth may still leave that arc out. The rows are checked once the growth ends. ``itwin verify`` also refuses a library whose grid is not the one of
``grids.toml`` or the kit, because such a library is stale.

Timed paths
-----------

``itwin paths`` times one register-to-register path of each cell at each corner, once with OpenSTA
on the written library and once with ngspice on the extracted netlists, and compares the two. The
path is two flops of the cell, the launch flop's Q driving the capture flop's D directly, with
RESET_B high (the fixed pins of ``cells.toml``). The path is timed once at every clock transition of
the kit's constraint grid (0.01, 0.5 and 1.5 ns at tt_025C_1v80 and ff_n40C_1v95, 0.01, 2.5 and
5 ns at ss_100C_1v60), with both clocks at that transition, or with ``--study-point`` at the study
point's alone. The capture flop's Q carries the load of
``cells.toml``, the one the constraint tables were measured with. The launch flop's Q carries
only the capture flop's D, with no wire.

.. list-table::
   :header-rows: 1

   * - Figure
     - OpenSTA
     - ngspice
     - Worse edge
   * - least clock period
     - arrival at D plus the library setup time
     - least capture edge time, with the launch edge at 0, at which the capture flop still takes
       the launched value
     - the larger
   * - hold-breaking skew
     - hold slack at zero skew
     - greatest capture edge time after the launch edge at which the capture flop still takes the
       old value
     - the smaller

Each figure is found for both edges of the launched value (the launch flop's Q rising and falling),
and the worse edge gives it. Each OpenSTA figure, and the figure of each edge on its own, must lie
within 10% of the ngspice figure.

A whole path is mostly the launch flop's clock-to-Q (the figure is about 520 to 625 ps at tt), so
10% of it is 52 to 62 ps, while the rise and fall setup tables differ by 14 to 45 ps. A library
with its rise and fall setup tables swapped moves the least period by less than 10%, and passes.
The constraint part of each edge is therefore held on its own. In ngspice it is the least period
less the launch delay to D at the capture flop, or the launch delay less the breaking skew. The
setup or hold time that OpenSTA looked up in the written library must lie within 2B of it, twice
the constraint bound B (see Verification) taken at the ngspice part, which is 4 ps within 40 ps of
zero, 10% between 40 and 60 ps, and 6 ps above.

The bound is twice B because the part carries more than the table's own error (up to B). OpenSTA
takes the data slew at D from the transition table of Q, with its own error, and the launch flop's
real Q waveform differs from the straight ramp the tables were measured with. The part differed
from the library's value by up to 2.14 ps in the runs of the committed tt and ff libraries, so a
bound of B would fail a correct library near zero, where B is 2 ps.

On the committed tt and ff libraries, a swap of the rise and fall tables moves the looked-up setup
by 8 to 49 ps and the hold by 30 to 108 ps, far beyond 2B. The exception is the hold at the 0.01 ns
clock, where the two hold tables differ by only 5 to 6 ps at the path's slews. The swap is caught
there by one edge of the launched value, with about 2 ps to spare.

``itwin paths`` exits with an error after writing its reports when a figure, an edge or a
constraint part misses its bound. The tests swap the rise and fall setup tables, and in a second
case the hold tables, in a copy of the written tt and ff libraries, time the path with OpenSTA on
the copy and judge it against the ngspice side of a committed ``itwin paths`` run. The path check
must fail at every clock transition of the kit's grid where the swap moves a looked-up value by
more than 2B.

The deck template ``decks/path.sp`` holds the two flops, a PWL clock for each and a PWL source on
the launch flop's D. The launch clock makes three edges. The first stores the value that primes the
capture flop, the second the old value and the third, the launch edge, the new value. The capture
flop takes the primed value at its own first edge and then captures at the capture edge, which can
be placed at any time within reach of the launch edge. Every edge is at least one clock ramp plus
1.5 ns from the next, and the launch data moves half that time after each idle edge of the launch
clock. In the setup test
the capture flop is primed with the old value and must capture the new one. In the hold test it is
primed with the new value and must capture the old one, while the new value launched at the same
edge races towards D.

A probe is judged at the capture flop's Q exactly as a constraint probe (see Pass and fail), against
the reference t0 of its test and edge. The launch flop must hold the old value at the launch edge
and the new one at the end of the window, or the probe is an error. Before each search, the margin
between the launched value's arrival at D and the capture edge is doubled from the larger of
0.3 ns and half a clock ramp until a doubling moves the capture delay by less than 0.05 ps, at most
8 times, and t0 is simulated again at the smaller margin in the window of the search. The search
then bisects to 0.1 ps between that capture edge and one that sits a clock ramp (at least 0.3 ns)
on the wrong side of the arrival, with the limits of Search. Every probe uses the production
integrator settings.

On the OpenSTA side, ``sta/path.tcl`` reads the merged library ``lib/itwin_CORNER.lib`` and a
two-register netlist that itwin writes from the cell's ports into the run folder (``path.v``), with
the fixed pins as inputs and any other output left open. It makes one ideal clock on the cell's
clock pin with ``set_clock_transition`` and loads the capture flop's output. ``report_checks`` then
reports the setup and the hold check of each edge into the capture flop's data pin. A falling-edge
cell launches half a period after the clock's rising edge, and that edge time is taken off the
arrival. In the ngspice deck the capture flop's other outputs carry the loads of the constraint
tables too. itwin reads every line of those reports and fails on a line it cannot read, a
missing report, an edge other than the one asked for, or an arrival, constraint and slack that
differ by 2 fs or more from their sum. The clock period is 1 ns, near the figure, because OpenSTA
keeps its times in single precision. At 20 ns one float step is 1.9 fs, and a correct report can
miss the 2 fs check. A warning or an error of OpenSTA fails the run too.

A library that lacks a setup or hold table of the data pin, or a delay table of the output, cannot
time the path, and ``itwin paths`` fails at that corner with that reason before it simulates,
whether or not the table is listed in ``signoff/pending``. At ss_100C_1v60 this is so while its
four constraint tables of D are left out.

``reports/CORNER/paths.md`` names the command, the commit, the run and the library with its hash,
then gives both figures with their difference and the bound, each edge with the launch delay and
transition of both sides, the constraint part of each edge beside the library's value with its
difference and its bound, and the probes and time of each search. The run folders of a path are
``ngspice`` and ``sta`` in ``build/paths/CORNER/CELL/clock_T``, with the result in ``result.json``
beside them (``build/paths/CORNER/CELL`` with ``--study-point``). Each path takes about 80 probes in
one session. ``itwin paths --report-only`` writes the reports again from those results and runs nothing,
and stops where a result is missing, garbled or made on a library other than the one that stands now.

Mapping
-------

``itwin map`` shows that Yosys can build a design from the written libraries. The design is the
four-bit up and down counter ``synth/counter.v``, whose four registers count on the rising clock
edge and are cleared at once while ``reset_n`` is low, so each of them is a rising-edge register
with an active-low asynchronous clear (Yosys type ``$_DFF_PN0_``), the register of dfrtp_4.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - clock, counts on the rising edge
   * - ``reset_n``
     - input
     - asynchronous clear, active low
   * - ``up``
     - input
     - counts up when high and down when low
   * - ``count[3:0]``
     - output
     - the count, wrapping at 15 and 0

For each corner, ``synth/map.tcl`` reads the design, runs ``synth``, maps the registers with
``dfflibmap -liberty lib/itwin_CORNER.lib`` and the logic with ``abc -liberty`` on the kit's
Liberty of the same corner, and writes the netlist ``build/map/CORNER/mapped.v``. ABC leaves out
the kit's ``lpflow`` cells, which serve the isolation and keep-alive supplies of a power-managed
design. ``itwin map`` prints Yosys's count of the written cells in the netlist and of all its cells.
You choose the corners with ``--corners`` and the library folder with ``--lib``, and another design
with ``--design``, ``--top``, ``--clock`` and ``--reset``. ``make map`` maps the counter at every
corner of the specification, and ``.ci/run`` runs it after the tests.

Every register of the design must match a cell of the written library directly, which is what
``dfflibmap`` reports as a direct match for its register type. Where no written cell matches,
Yosys would build the register from another cell and added logic, such as an inverter on the clock
of dfrtp_4 for a falling-edge register or a gate on its D input for a synchronous set, and
``itwin map`` refuses that with the register type and the types that the library serves. It also
fails when the design has no register, when the netlist holds another count of written cells than
the design has registers or any cell that Yosys left unmapped, and when Yosys ends with an error or prints a
warning. The two notes that ABC prints on every run are known and pass: that the network is
combinational, because ABC's scorr step is given logic without registers, and that the library
holds multi-output cells, because ABC does not use the kit's full and half adders.

The mapped netlist is then simulated against the source design in one Icarus Verilog testbench,
with the kit's Verilog models compiled with ``-DFUNCTIONAL -DUNIT_DELAY=#1``. The testbench applies
200 input vectors drawn with the fixed seed 130. Each vector sets the inputs while the clock is
low, and ``reset_n`` is low in the first vector and in about one vector of 16 after it, which gave
14 reset pulses. Both designs' outputs are printed 10 ns after the vector is applied, before the
rising clock edge, so that an asynchronous clear is seen, and again 10 ns after the edge. Every
printed bit must be 0 or 1 and equal on both sides, and every one of the 400 comparisons must be
printed. A difference, an x or a z fails the run, as does a line of the simulation that itwin cannot
read or any message of iverilog, whose clean compile prints nothing. The testbench and the
simulation log are kept in ``build/map/CORNER/simulation``.

The written libraries hold dfrtp_4 alone, so a design whose registers need another cell waits for
that cell. A falling-edge register waits for dfbbn_1 and a latch for dlxtn_2, which are not
written yet. With the kit's Liberty, ``dfflibmap`` matches dfbbn_1 directly to a falling-edge
register with an active-low asynchronous set and clear (``$_DFFSR_NNN_``) alone, so a falling-edge
register with fewer controls will still have no written cell then. A register with an enable, a
synchronous set or reset, or no reset at all has no written cell either.

Study report
------------

``itwin study`` writes ``reports/CORNER/study.md`` from the result files of jobs run with
``--study``, and it needs the result file of every cell of ``cells.toml``, or of each cell you name
with ``--cells``, at each corner. A cell without a result file that ``signoff/pending`` lists as not
built is left out, unless you name it. For each cell, the report first names the run that measured
it (command, commit, start, finish and cores), then gives every table below but the last two for
each constrained pin, and ends with the last two tables of the cell.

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
     - per pairing and netlist, the relaxed skew R, the fixed edge F, t0 at F, and the reference
       delay of each dependent search
   * - sums
     - ``hold_fall + setup_rise`` and ``hold_rise + setup_fall`` in the same four columns, as in
       Table 2 of the same section
   * - margin values and sums
     - the setup and hold at the least-sum step of each margin sweep and the least-sum pair, beside
       the independent and dependent ones, and their sums, as in Tables 1 and 2
   * - sweeps
     - per pairing and mode, the margins run, whether the sweep settled or stopped at its cap, the
       last move, and the margin and sum of its least-sum step, then every step of each pairing
   * - least-sum pairs
     - per pairing, the pair, the edge searched at it, the fitted pair, the count of fitted points
       and the rms residual of the fit, the hold span over which the fitted sum stays within 1 ps of
       its least, and the direct run
   * - plots
     - per pairing, the sums against margin in both modes (as Figures 9 and 10 of the paper) and
       the contour with its fit, the pair and the kit's pair, as PNG files beside the report
   * - relaxation and convergence checks
     - per checked value, its grid point, pairing, mode and edge, the value, the baseline, the
       signed relaxation move, the size of the convergence move, and pass, FAIL or error, followed
       by every move of 0.05 ps or more toward the permissive side with its size
   * - history band
     - per table of a pin whose relaxation check saw a permissive move, the largest width of the
       band between the written and the DC-start value and where it lies, every grid point with both
       values, and the node whose voltage at the clock edge moved most between F and 8 F. For any
       other pin, one sentence says that no DC-start search was run
   * - budget
     - probes per independent search and per relaxed-skew search (least, median, most), time per
       probe of the independent searches at the largest grid point, probes per contour search and
       their time per probe, and the wall time of the job
   * - old and new settings
     - time per probe with the first landing's integrator settings and with the production
       settings, and their ratio

The independent values on the extracted netlist are the centre entries of the written tables. A
dependent value larger than the independent one shows how much the restrained edge at its own limit
costs the searched edge. The reference delay of a dependent search is normally longer than t0,
because the restrained edge at its own limit already pushes the output out by up to p. The plain
netlist columns are a comparison only and never enter a written Liberty.

Each checked value is searched again from 0.2 ps either side of it down to 0.01 ps, once with the
production placement and settings against the reference the value was found with (the
baseline), and once for each check. The relaxation check
doubles the distance of the relaxed edge (F, or the relaxed end of a dependent search) and
simulates the reference again there. The convergence check makes every integrator knob twice as
tight (TMAX, reltol and chgtol) and simulates the reference again with those settings. A move is
the value that a check finds less the baseline. The convergence check passes when its move is
smaller than 0.05 ps either way. The relaxation check fails only on a move of 0.05 ps or more
toward the restrictive side (a larger setup or hold), because the written value is defined as the
most restrictive over every relaxed distance from F outward. A relaxation entry must give its
signed move, so a result written before the direction was recorded is refused and must be run
again.

.. list-table::
   :header-rows: 1

   * - Grid point
     - Values checked
     - Checks
   * - study point
     - independent and dependent setup and hold of both pairings
     - relaxation and convergence
   * - every grid point at the slowest data transition, except the largest
     - independent setup and hold of both pairings
     - relaxation
   * - largest grid point
     - independent setup and hold of both pairings
     - relaxation and convergence

A relaxation FAIL means that the value grows as the relaxed edge moves out, so the written value is
not the most restrictive one, and a convergence FAIL that the integrator settings are too loose at
that point. In either case you should not trust the values
of that pairing.

A relaxation move of 0.05 ps or more toward the permissive side passes, and the report lists each
one with its size below the table. It is not an unsettled search but the cell's memory of the
data's last edge. At ss_100C_1v60 the node between the two series pull-ups of dfrtp_4's master
feedback floats above VDD after the data rises and leaks back over microseconds, so the pairing A
hold keeps falling as the setup edge moves out. Where a pin's relaxation check sees such a move,
the job also searches its setup and hold from the DC start at every grid point of its four tables,
with the circuit started from its DC operating point instead of from the other data edge at F.

The history band of an entry runs between its written value and its DC-start value. The report
gives, for each table, its largest width and the grid point where it lies, then every grid point
with the written value, the DC-start value, the width, the reference delay of the DC-start search
and its probe count. It also names the node whose voltage at the clock edge moved most between the
other data edge at F and at 8 F, with both voltages. Keep this band in mind when you compare the
library with a simulation of your own: a direct run with the data settled for microseconds lands
near the DC-start end of the band, not within B of the written value. The written value is the one
with the other data edge at F, the larger hold of the two phases, as the Liberty header says.

The last table of a cell compares the integrator settings. The old settings are those of the first
landing, which ran with ngspice's default tolerances and TMAX at the fixed print step. The new ones
are the production settings of Stimulus. Both are timed in the same run on the same five skews
around the independent setup of pairing A at the largest grid point (the found value, and 0.1 and
0.2 ps either side).

The hold span of a pair tells you how freely the sum can be split. A team that times
interdependent pairs can take any split in that span at a cost of at most 1 ps of sum, and the
pairs are also written to ``reports/CORNER/pairs.csv``, one row per cell, pin and pairing whose
direct run passed. The file begins with a comment line that names its generator. The least-sum
pairs never enter a written Liberty, because a data pulse narrower than its ramps never reaches the
rail, so least-sum pairs would fail every hold check whose setup edge arrived early.

``itwin study`` also writes ``reports/CORNER/history.csv`` beside ``pairs.csv``, with one row per
cell, pin, table and grid point of every history band: the timing type, the kind, the clock and data
transitions in ns, and the written and DC-start values in ps. It begins with a comment line that
names its generator. A corner without any history band gets no file, and a file left from an earlier
run is removed. The audit reads it.

After writing the reports, ``itwin study`` fails when any check failed, ended in an error or is
missing, when a plain netlist comparison failed, when the margin sweeps ended in an error, or when
the direct run at a least-sum pair failed. It also fails when a DC-start search or a node reading
ended in an error, when a grid point of a history band has no DC-start value, or when a pin's
relaxation check saw a permissive move of 0.05 ps or more and the result holds no DC-start search
of that pin. It fails as well where a DC-start value lies more than 0.15 ps above the written one
(the relaxation limit plus the 0.1 ps tolerance of the two searches), because the written value is
then optimistic for data that has settled. A pin with no check at all, a garbled check, a relaxation entry without its signed
move, a garbled history entry or a dependent search that ended in an error stops it before the
report is written.

The report ends with the kit comparison. itwin interpolates the kit's table at every entry of every
written table and gives the median of the relative errors for constraints and for delays. At
tt_025C_1v80 the report also gives signoff's own figure
``kit_median_error_tt_025C_1v80_constraints_pct``, which is the figure that the specification's goal
bounds. It is read from the report of the last signoff run, ``build/signoff/itwin/report.json``
unless you give ``--signoff-report``, so ``make audit`` runs signoff before ``itwin study``. The ss
and ff corners are marked ``unlike_kit`` in the specification, so their medians are findings and not
gates.

Audit
-----

``itwin audit`` judges the kit's own setup and hold tables of every cell and corner. Each shipped
entry is compared with its own independent value, which is the entry of your written library at the
same index point, the limit of the measured contour with the partner edge relaxed. Because the
grown grids keep every index point of the kit, no value is interpolated. The signed error is the
kit's entry minus the independent value, so a negative error is optimistic for setup and hold alike.

.. list-table::
   :header-rows: 1

   * - Flag
     - Rule
   * - optimistic entry
     - without a history band, the error lies below minus the larger of 3 ps and 5% of the
       independent value; with one, the entry lies below the band's lower end by more than the
       larger of 3 ps and 5% of that end
   * - pessimistic entry
     - without a history band, the error lies above the larger of 3 ps and 5% of the independent
       value; with one, the entry lies above the band's upper end by more than the larger of 3 ps
       and 5% of that end
   * - history-dependent entry
     - with a history band, the entry would be optimistic or pessimistic against its independent
       value alone, but not against the band
   * - entry that agrees
     - every other entry, one exactly at its threshold included
   * - optimistic pair
     - the direct run at the kit's pair fails
   * - pessimistic pair
     - the direct run passes and the kit's sum lies above the least measured sum by more than the
       larger of 3 ps and 5% of that sum

The two entries of each shipped pair (pairing A: setup rise with hold fall, pairing B: setup fall
with hold rise) are judged once more as a pair at every grid point of the kit. A direct run places
both data edges at the kit's pair, as the direct run at a least-sum pair does, and judges it against
t0 at F simulated again with the contour's integrator settings. Two contour placements (see Method)
are searched at the same point, with the searched edge's relaxed end probed first. Where that end
fails, the kit's entry of the fixed edge alone pushes the output out, and the report gives no value
for that placement. The least measured sum is the least of the sums of the placements that pass,
of the kit pair itself when its direct run passes, and at the study point also of the least-sum
pair of ``reports/CORNER/pairs.csv``, so a pair that passes never lies below it. The report names
which of them it is. The shortfall is the least measured sum minus the kit's sum.

When ``reports/CORNER/history.csv`` exists, the audit reads it before any simulation, as it reads
``pairs.csv``. The history band of an entry runs from the entry of your written library to the
DC-start value of the file, so a band never leaves out the written value. A shipped entry inside the
band may describe the cell in another start state than the one you wrote, so it is named
history-dependent and not flagged. A pin that the file names must have a row at every entry the
audit judges, and the written value of each row must lie within the 0.1 ps search tolerance of your
written library's entry (the file rounds to 0.01 ps), or the band was searched in another run and
the audit stops. A garbled or repeated row, a row that holds the error of its DC-start search, or a
file without rows stops it as well. Without the file, every entry is judged against its independent
value alone.

A slow data ramp makes most shipped pairs fail as pairs, because a pulse narrower than the ramp never
reaches the rail, so the pairs are reported apart from the entry flags, once per pair.
``reports/CORNER/findings.md`` begins with the counts of optimistic, pessimistic, history-dependent
and agreeing entries and pairs per cell, arc and corner, and names the command, the commit and the
runs. Its history bands section gives the band of each table with its largest width over every grid
point of ``history.csv``, and names every history-dependent entry with its written and DC-start
values. It gives every optimistic and pessimistic entry, and for each table with a flag or a
history-dependent entry the signed error of every entry and their histogram, as a text table and as
``reports/CORNER/CELL_PIN_TIMING_TYPE_EDGE_errors.png``. The pairs follow
with the direct run, both placements, the sum, the least measured sum, its source and the shortfall.
The report also gives the medians of the relative errors of the entries and of the pair sums. At
ss_100C_1v60 and ff_n40C_1v95, which the specification marks unlike the kit, those medians are
findings and not a gate.

The searches go through a journal in ``build/audit/CORNER/CELL/``, so ``--resume`` continues a
stopped run. ``--report-only`` writes the reports again from the last results without simulating,
and judges their entries again against the ``history.csv`` that it finds.

A kit table that is missing or garbled stops the audit with its name, and so does a written table
that is garbled, lacks one of the kit's index points, or is missing without its row in
``signoff/pending``. A written table that is left out and listed there is reported as not audited
with its key. The run then fails after writing the report, unless you give ``--as-it-stands``,
which reports the corner as it stands. A pair judgement that ended in an error fails the run as
well. The flags themselves are findings about the kit and never fail the run.

Inputs and errors
-----------------

Every command checks what it is given before it starts. A cell named with ``--cells`` must have a
``[cell.NAME]`` table in ``cells.toml``, or in the file given with ``--cells-file``, and you can name
it with or without the ``sky130_fd_sc_hd__`` prefix. A corner named with ``--corners``, or taken
from the specification ``signoff/itwin.limits.toml`` when you name none, must have its
``sky130_fd_sc_hd__CORNER.lib`` file in the kit's Liberty folder
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``. ``itwin study`` and ``itwin audit`` read the
specification's entry of each corner, so their corners must also be among its ``[[corner]]``
tables. ``itwin characterise``, ``itwin jobs``, ``itwin verify`` and ``itwin grow`` read
``grids.toml`` as well. An unknown cell or corner stops the command before it writes anything, and
the message names it together with the known ones and where they are listed.

An error in ``cells.toml``, ``grids.toml``, the specification, the kit's Liberty folder or
``PDK_ROOT`` ends the command with exit status 1 and one line that names the file, the entry and the
fix, for example:

.. code-block:: text

   itwin: cells.toml: sky130_fd_sc_hd__dfrtp_4 lacks clock_edge; add it to [cell.sky130_fd_sc_hd__dfrtp_4]

Run ``itwin --debug COMMAND`` to see the traceback as well. Every other error, such as an ngspice
failure or a fault of itwin itself, ends with its own message or traceback.

itwin writes nothing to your home folder. ngspice runs with its run folder as ``HOME``, and Yosys
and OpenSTA run with theirs as ``HOME`` and as the XDG state, cache, configuration and data
folders, so ngspice's command history ``.ngspice_history`` and Yosys's history stay in the run
folders. matplotlib keeps its configuration and font cache in ``build/matplotlib/`` of the folder
you run itwin from, unless you set ``MPLCONFIGDIR``.
