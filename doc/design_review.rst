Design review
=============

This file keeps each finding of the "Design review of the first plan", with the failing case, its
severity, the fix and the test or run that covers it. The project holds dfrtp_4 at its three
corners and dfbbn_1 at tt and ff: the independent setup and hold by bisection with the other edge
placed clear of the searched one, each hold in both phases of the data's previous edge, the dependent values at the study point with their relaxation and convergence checks,
the clock-to-output tables, the pin capacitances and the slew and load limits, a journal of
finished searches, Liberty, the study reports with the margin sweeps, the contour and the
least-sum pairs, the verification of the written constraints at unseen skews and between grid
points with grid growth, the timed register-to-register paths, the audit of the kit's tables, and
signoff. The other cells are not built yet. A finding on a part that is not built yet names that
part and stands as not covered yet. A row is covered when every test or run it names exists in the
project, and partly covered when some of them do.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A setup and a hold edge closer than the data ramp put the points of one PWL source out of
       time order. ngspice warns only on stderr and simulates another waveform, so the search
       records a hold it never applied.
     - high
     - The data pin is driven by two monotonic ramps from two PWL sources in series, so close edges
       form a runt pulse. Any ngspice warning or error during a probe makes the probe an error.
     - ``tests/test_deck.py`` (runt pulse below the ramp time, s + h below zero, skew outside the
       window). ``tests/test_session.py`` (a planted ngspice warning is an error, and the pushout
       check reads the applied skew, reference delay and 10% threshold from the probe waveform).
     - covered
   * - 2
     - The kit's ``vio_3_3_1`` template holds placeholders (1, 2, 3), and the ss_100C_1v60
       constraint tables use 0.01, 2.5 and 5.0 ns. A grid read from the header would put every
       table on a wrong grid with no error.
     - high
     - Each grid is read from the kit's own table for that cell, pin, arc and corner. The tables of
       a pin must agree, and a template-only grid is refused. Window and step follow each grid
       point's own transitions.
     - ``tests/test_kit.py`` (placeholder template and disagreeing tables refused, corner nokit
       refused, ss grid read as 0.01, 2.5 and 5.0 ns).
     - covered
   * - 3
     - In pairing B, sdlclkp_2 GATE and SCE and edfxtp_1 DE capture the value the output already
       holds, so the output never switches. No reference or bracket exists, and the whole cell job
       failed at every corner.
     - high
     - A still arc has its own pass test, in which the output never departs from its rail by more
       than p x swing. Results and errors are kept per arc, so a failed arc is listed by name and
       the rest of the cell is written.
     - ``tests/test_still.py`` (an excursion just inside and just past p x swing from both rails;
       edfxtp_1 DE pairing B passes when relaxed and fails for a late setup and an early hold on its
       extracted netlist). ``tests/test_sides.py`` (a failed side state leaves its arc out by name).
       ``tests/test_liberty.py`` (an arc with an error is left out and named). edfxtp_1 at
       tt_025C_1v80 on the kit's grid in a trial run at commit bb15381. The clock gate is not built.
     - partly covered
   * - 4
     - The planted bisection fault (returning the failing end) moves every result by less than the
       0.1 ps tolerance, below every accuracy bound, so no accuracy check can catch it.
     - high
     - A search test on synthetic monotonic pass functions with thresholds at positive and negative
       skews asserts that the returned skew passes. It is the fault's ``command``.
     - ``tests/test_search.py`` (thresholds at 37.3, -52.1 and 0.04 ps), run by the ``[[fault]]``
       entry ``bisection_failing_end`` of ``signoff/itwin.toml``, which applies
       ``tests/faults/bisection_failing_end.patch``.
     - covered
   * - 5
     - dlxtn_2 pairing A: with the setup edge at R, Q switches before GATE_N rises, so the delay
       never moves with the hold skew, and the hold is bound only by a loss of the stored value.
     - medium
     - Every pass test bounds the output's excursion from its final rail after the capturing edge
       by p x swing. The findings report says which arcs are bound by that clause.
     - The latch (dlxtn_2) is not built. Its study point report and a probe test with a planted
       20% dip will cover it.
     - not covered yet
   * - 6
     - The least setup plus hold sum is flat at its minimum, so with noise on each search the margin
       cannot be placed finely, and a least-sum pair would wander in its split between setup and
       hold.
     - medium
     - The least-sum pair is taken from a smooth fit of the traced contour where its slope is -1,
       at the study point of each arc. It is reported, not written.
     - ``tests/test_contour.py`` (the fit on a hyperbola with a known least, and on another shape
       with 0.1 ps noise, where the hold must come within 2 ps and the sum within 0.2 ps). The pairs
       table of ``reports/CORNER/study.md``, which gives the hold span over which the fitted sum
       stays within 1 ps of its least (row 54).
     - covered
   * - 7
     - One job per cell and corner cannot be split, and the ss job with its slow ramps and the margin
       search runs longer than the 60-minute CI limit.
     - high
     - Budgets are counted in probes. Only the study point runs the margin search. CI
       characterises dfrtp_4 at tt and ff through the Liberty path only, in two jobs. ss is judged
       in CI by signoff and an unseen-skew sample. The probes run with an adaptive step, which the
       convergence check judges (row 19). Each closing note states the CI time and core count.
     - ``.ci/run`` (the two sample jobs, with its time and core count for the closing note). The
       convergence check in ``reports/CORNER/study.md``, whose computation ``tests/test_modes.py``
       tests on a synthetic probe and whose 0.05 ps limit ``tests/test_study.py`` tests both ways.
       The unseen-skew sample of ``make verify-sample`` runs in ``.ci/run``.
     - covered
   * - 8
     - The kit's own tt setup fall table of D curves enough that linear interpolation between its 3
       points misses by about 22 ps at a 1.0 ns data slew, so a 3x3 grid cannot meet 3 ps between
       points.
     - high
     - The grid grows by midpoint insertion where the off-grid check misses, at most three times,
       keeping the kit's points.
     - ``itwin grow`` and ``grids.toml``, with the rounds in each ``reports/CORNER/verify.md``: after
       three growths tt_025C_1v80 (10 x 8) and ff_n40C_1v95 (9 x 8) miss B nowhere between their
       grid points. At ss_100C_1v60 two growths (9 x 9) left 27 of 64 cells missing, so its four
       constraint arcs are left out and listed in ``signoff/pending`` until the third growth runs.
     - partly covered
   * - 9
     - Written to Liberty, least-sum pairs would miss the kit's tables by over 100% at slow data
       slews and fail hold checks whose setup edge arrived early, because a pulse narrower than the
       data ramp never reaches the rail.
     - high
     - The Liberty holds the independent setup and hold. Dependent, margin and contour results go
       to the study and findings reports and to ``pairs.csv``.
     - The signoff goal ``kit_median_error_tt_025C_1v80_constraints_pct`` in every ``.ci/run``. The
       independent, dependent and least-sum values in ``reports/CORNER/study.md``, and
       ``reports/CORNER/pairs.csv``.
     - covered
   * - 10
     - On the plain kit netlist (no diffusion areas, no wiring capacitance), dfrtp_4's clock-to-Q
       and constraints are far from the kit's tables, which were made on extracted layouts.
     - high
     - The kit's layout extracted by ``signoff extract`` (``parasitics = "c"``, locked) is
       characterised, as signoff simulates it. Constraints get the locked class bound with its
       measured reason. Delay and transition tables are written so the reference check judges them.
     - signoff's reference check and the goal ``kit_median_error_tt_025C_1v80_constraints_pct`` in
       every ``.ci/run``. The plain netlist comparison in ``reports/CORNER/study.md``.
     - covered
   * - 11
     - The kit's ss and ff tables were made with other models than the ones installed, so a kit
       median gate there would fail for a reason outside the cells.
     - high
     - ss_100C_1v60 and ff_n40C_1v95 are marked ``unlike_kit`` in the locked specification with the
       measured reason, and only tt is compared with the kit by signoff. The audit reports the ss
       and ff medians as findings.
     - signoff's reference check at tt in every ``.ci/run``. The ss and ff kit medians in
       ``reports/CORNER/study.md`` and ``reports/CORNER/findings.md`` (``itwin audit``): at ff the
       entry and pair-sum medians; at ss the entry medians only once its four constraint arcs are
       written again.
     - partly covered
   * - 12
     - Placing each kit entry on the contour at its partner's value flags both entries of a pair
       whose sum is below what the data ramp allows, whatever the entry's own accuracy.
     - high
     - Each shipped entry is flagged against its own independent value. The shipped pair is judged
       once more, as a pair, and reported apart from the entry flags.
     - ``tests/test_audit.py`` (an entry just past each threshold in both directions at 3 ps and
       5%, worst entry, least sum and worst pair in both orders, missing and garbled kit tables, a
       flag by hand, the tt study-point pair of pairing A against a second simulation, a passing
       kit pair counted as a measured sum). ``reports/CORNER/findings.md`` at the three corners.
     - covered
   * - 13
     - Written as ``rising_edge``, sdlclkp_2's CLK to GCLK arc stops the clock in OpenSTA, so every
       register behind the gate is unclocked.
     - high
     - CLK to GCLK is a ``combinational`` ``positive_unate`` arc, and a short OpenSTA run on a gated
       register must report it clocked.
     - The clock gate is not built. Its OpenSTA test will cover it.
     - not covered yet
   * - 14
     - A constraint written a few ps off passes a check at grid points, and no constraint between
       grid points and no whole timed path is checked in CI.
     - high
     - The constraint bound B is the tighter of 3 ps and max(5%, 2 ps). CI adds an off-grid sample
       per table and a register-to-register timed path per sample corner.
     - ``make verify-sample`` in ``.ci/run`` (the study point at the written value and one point in
       the last cell at the interpolated value, each plus and minus B, of every committed table and
       of the rebuilt sample), with ``tests/test_verify.py`` for B just past its limits. The
       timed-path sample is not built.
     - partly covered
   * - 15
     - At the failing end of the first bracket Q never rises and the crossing measurement fails.
       With every ngspice error a run error, no bracket could form and no table could be written.
     - high
     - Pass and fail come from values every run has (final level, extremes after the capturing
       edge), and the crossing is measured only once the output has reached the captured level.
       Other ngspice messages stay errors.
     - ``tests/test_session.py`` (a probe whose output never switches returns the failure "no
       transition").
     - covered
   * - 16
     - signoff's constraint median interpolates the kit's table at every written entry, and entries
       near zero give large relative errors, so a median over the kit's own points does not measure
       the figure the goal bounds.
     - medium
     - The figure is measured as signoff computes it, on the grid it writes, and reported. The locked
       bound stays the class maximum.
     - The signoff goal ``kit_median_error_tt_025C_1v80_constraints_pct`` in every ``.ci/run``, and
       the figure in ``reports/tt_025C_1v80/study.md``, which ``tests/test_study.py`` reads from a
       signoff report and refuses when it is missing.
     - covered

Review of the changes made while building dfrtp_4
-------------------------------------------------

One further reviewer read the statement of work, the architecture and a list of the changes made
while building dfrtp_4 (model-card messages, cold bracket and reach, relaxed skew, window and step,
pass and fail, delay tables, pin capacitance, p, left-out arcs, result files), without the code.
Each finding was then checked against the code. Its rows carried the numbers 17 to 25 before and
were renumbered 30 to 38, because the design review of the first plan gives 17 to 29 to its findings
on the first landing.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 30
     - Once the relaxed-skew search doubles, its larger skew lies outside a window sized for the
       smaller one, so no doubling could succeed (ss, (0.01 ns, 0.01 ns), pairing B).
     - high
     - None needed: each relaxed-skew probe sizes its own window from its own skew, and the searches
       then use the window of the fixed edge F, which is at least the kept skew.
     - ``tests/test_modes.py`` (a settling tail that needs two doublings; a tail just inside and
       just past the doubling limit).
     - covered
   * - 31
     - The step is 4.2 to 5 ps at every point and the window grows with the ramps, so probes at the
       ss corner's largest point take several seconds each and the budget's figures do not hold.
     - high
     - The windows were shortened (reach 1.1 (Tc + Td + 0.3 ns), settle 1.5 ns + Tc / 2, relaxed
       skew from half the ramps). The placement at F (row 17) lengthens the reach again where F is
       the larger. The probes run with an adaptive step under tight tolerances (row 18), and the
       print step stays at an eighth of the shorter ramp within 1 to 2.5 ps. Budgets are reported as
       measured.
     - The measured budget in ``reports/CORNER/study.md`` (probes per search, time per probe at the
       largest grid point with the old and new settings, job wall time) and the CI time in the
       closing note.
     - covered
   * - 32
     - A failed arc drops one table. STA then checks no hold for that data edge, and the library
       still passes signoff's liberty check.
     - high
     - The architecture writes the cell's other arcs. A left-out arc must stand in
       ``signoff/pending`` under ``spec:arc:CELL/PIN/TIMING_TYPE/KIND/CORNER``, or ``itwin
       characterise`` and ``itwin liberty`` stop, and a row whose arc is written again stops them
       too. The error, grid point and pairing are kept in the result file, and no release is made
       while the list holds a row. A failed placement (relaxed skew, F and t0) drops both arcs of
       its pairing.
     - ``tests/test_cli.py`` (an unlisted left-out arc stops the run, a listed one is left out and
       the rest written, a stale row stops the run). ``tests/test_liberty.py`` (an arc with an error
       is left out and named).
     - covered
   * - 33
     - In the delay tables, the data edge half a phase after a slow clock's threshold crossing lies
       inside the clock ramp, near the hold of the priming edge at ss (5.0 ns clock).
     - medium
     - The data edges are placed in the middle of the settled half-period, half a ramp and half a
       phase after the clock's threshold crossing. Before each capturing edge the output must hold
       the value the previous edge captured, or the phase doubles, at most four times, and then the
       run fails.
     - signoff's arcs check, which simulates delays and slews at and between grid points at every
       corner.
     - covered
   * - 34
     - The step check covers only the setup crossing at the study point. It says nothing of the hold
       searches, whose boundary is often a lost value rather than a pushout, of the fastest-slew
       point, or of the delay probes, and a failed check does not stop the job.
     - medium
     - The step check is gone. The probes run with an adaptive step under tight tolerances
       (row 18), and the independent searches hold the other edge at F (row 17). The relaxation and
       convergence checks search the setup and the hold again from 0.2 ps either side of the found
       value down to 0.01 ps, against a baseline search made the same way. Both checks run at the
       study point on the independent and dependent values of both pairings and at the largest
       grid point, and the relaxation check also at every grid point of the slowest data
       transition. Each must move the value by less than 0.05 ps, and a check that failed, ended in
       an error or is missing makes ``itwin study`` fail after it writes the report. The delay
       probes are judged by signoff's arcs check. The fastest-slew point has no check.
     - ``tests/test_modes.py`` (``test_relaxation_check_sees_a_near_edge``,
       ``test_convergence_check_tightens_every_knob``, ``test_movement_limit``).
       ``tests/test_study.py`` (``test_check_limit``, ``test_check_garbled_or_missing``). The
       relaxation and convergence checks in ``reports/CORNER/study.md``. No test or run checks the
       fastest-slew point.
     - partly covered
   * - 35
     - A failed study or audit search could remove arcs whose own searches passed.
     - medium
     - None needed: only the placement (R, F and t0) and the independent searches decide what is
       written. A study search or check that fails is kept as an error in its own study or check
       entry only.
     - the study and check entries of ``build/runs/CORNER/CELL/result.json`` and
       ``reports/CORNER/study.md``
     - covered
   * - 36
     - The model cards' messages name instances of one circuit, so the plain netlist's probes at ss
       and ff would print lines never recorded.
     - low
     - None needed: the plain netlist runs in its own ngspice session, which records its own lines
       at its first analysis. Only lines of the two model-check forms are accepted there.
     - the plain netlist values in ``reports/ss_100C_1v60/study.md`` and
       ``reports/ff_n40C_1v95/study.md``
     - covered
   * - 37
     - ``--resume`` keeps a job whose result holds a failed arc, so the arc stays out after its cause
       is fixed.
     - low
     - ``--resume`` keeps only jobs whose every arc is ``ok``. It continues every other job from its
       journal, which holds no search that stopped with an error, so a failed arc is searched again
       (row 39).
     - ``tests/test_cli.py`` (a job with a failed arc is run again, a complete one is kept, a
       missing one is run)
     - covered
   * - 38
     - At ss_100C_1v60 the cold bracket's failing hold guess, -(Tc + Td + 0.3 ns) with the setup
       edge at R, puts the hold ramp several ns before the setup ramp, so the pin swings outside
       the rails. On the plain kit netlist at the study point the setup search then stopped on
       ngspice "timestep too small", and the plain comparison of both pairings is missing. The same
       corner's step check moved the hold by up to 0.125 ps with a 2.5 ps step.
     - medium
     - The independent searches hold the other edge at F (row 17), so at the cold bracket's failing
       end the two ramps stay apart and the pin stays within the rails. The deck refuses a probe of
       the independent modes whose ramps overlap. The adaptive step passes the probes that aborted
       with a fixed step (row 20), and the convergence check replaces the step check at the slow
       corner (row 19). ``itwin study`` fails when a check or the plain comparison fails.
     - ``reports/ss_100C_1v60/study.md`` (the run of ``itwin characterise --study`` at commit
       6af846c: the plain netlist comparison of both pairings is complete and every convergence
       check passes, while relaxation checks of pairing A miss by up to 0.656 ps, row 43, and stand
       in ``signoff/pending``)
     - covered

Review of the first landing
---------------------------

After dfrtp_4 landed at the three corners, one reviewer read the code against the methodology
paper, a second run timed probes under other integrator settings, and a separate probe measured
random points between the grid points. Findings 17 to 24 come from that review, and 25 to 29 from a
review of the revised plan that followed it. Row 39 is case 3 of the review of the plan for these
changes.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 17
     - ff_n40C_1v95 at (0.01 ns, 1.5 ns), pairing A. The independent hold was searched with the
       setup edge at R = 1258 ps, while the full data ramp is 2500 ps. At the written hold of
       -176.0 ps the data pulse peaked at 43% of VDD, so the search found where a runt pulse was
       still captured. With the setup edge at 4R the hold is -400.9 ps. 9 of the 18 tt hold
       entries carried such a runt (tt (0.5, 1.5) hold_rise -70.7 ps against -122.2 ps), and STA
       would have demanded 225 ps of needless hold at ff.
     - high
     - The independent searches hold the other edge at F, the larger of R and the clearance minus
       the cold bracket's failing end, so the ramps never overlap at any probe, and t0 is measured
       with both edges at F. The deck refuses overlapping ramps in the independent modes. The
       relaxation check doubles F and must move the value by less than 0.05 ps.
     - ``tests/test_session.py`` (``test_hold_does_not_move_when_the_fixed_edge_doubles``: at ff
       (0.01, 1.5) pairing A the hold lies within 3 ps of -400.9 ps and moves by less than 0.05 ps
       when F doubles). ``tests/test_modes.py`` (``test_placement_keeps_the_ramps_apart``).
       ``tests/test_deck.py`` (``test_ramps_apart_by_a_little``,
       ``test_clearance_with_unequal_thresholds``). The relaxation check in
       ``reports/CORNER/study.md``.
     - covered
   * - 18
     - The fixed 1 to 2.5 ps step set TMAX, and ngspice's default chgtol of 1e-14 C is above the
       charge of every extracted node (0.1 fF median, 2.1 fF largest), so the truncation-error
       control did nothing. A probe took 4.67 s at tt (1.5, 1.5) and 12.5 s at ss (5, 5), so a tt
       job took 40 minutes and an ss job 106 minutes for one cell on a 3 x 3 grid. Grid growth and
       five more cells could not fit any budget.
     - high
     - Every probe runs with ``option reltol=1e-4 chgtol=1e-17 trtol=1`` and an adaptive step
       (``tran STEP STOP 0 TMAX``, TMAX 100 ps). The convergence check judges these settings
       (row 19).
     - The time per probe with the old and new settings in each ``reports/CORNER/study.md``.
       ``tests/test_deck.py`` (``test_integrator_commands``).
     - covered
   * - 19
     - Halving a fixed step cannot show 0.05 ps. The half-step search was itself 0.08 to 0.11 ps
       from the quarter-step one, and the first landing's settings moved 0.18 ps at tt (1.5, 1.5)
       and 0.15 ps at ss (5, 5). Only the centre point was checked, where tt happened to pass.
     - medium
     - The convergence check makes every integrator knob twice as tight (TMAX, reltol, chgtol) at
       the study point and at the largest grid point, and the value must move by less than
       0.05 ps. ``itwin study`` fails after it writes the report when a check fails.
     - ``tests/test_modes.py`` (``test_convergence_check_tightens_every_knob``,
       ``test_movement_limit``). ``tests/test_study.py`` (``test_check_limit``,
       ``test_check_garbled_or_missing``). The convergence check in each
       ``reports/CORNER/study.md``.
     - covered
   * - 20
     - With a fixed step, a PWL corner half a step between time points aborted the run with
       "Timestep too small". At tt (1.5, 1.5) pairing A the setup of 151.25 ps aborted while
       151.24 and 151.26 ps passed. It ended 5 of 6 test sessions and the plain netlist comparison
       at ss.
     - medium
     - The adaptive step passes the same probes. A probe that ngspice aborts stays an error of the
       run, never a failure.
     - ``tests/test_session.py`` (``test_adaptive_step_passes_the_skew_that_aborted``, and
       ``test_aborting_probe_is_an_error`` with ``tests/cases/decks/aborting_probe.control``).
     - covered
   * - 21
     - No pin carried ``max_transition`` or ``max_capacitance``, so OpenSTA reported no slew or load
       violation on these cells and extrapolated the constraint tables past 1.5 ns without a word.
     - medium
     - Every input pin carries ``max_transition``, the kit's ``default_max_transition`` capped by
       the last transition index of the pin's own written tables. Every output with a written delay
       arc carries ``max_capacitance`` (row 26).
     - ``tests/test_sta.py`` (``test_max_slew``: OpenSTA reports a slew violation just above each
       input's limit and none just below it, at tt and ss, on ``lib/itwin_CORNER.lib`` and on a
       written case library). ``tests/test_liberty.py`` (``test_max_transition``). ``.ci/run``
       runs them with ``make test``.
     - covered
   * - 22
     - Pin capacitance was integrated from one ramp start to the next, over 2 ns of settling, so
       rise and fall came out equal (CLK 2.0708 against 2.0709 fF) and 7 to 21% above the kit's.
       Charge drawn after the edge does not load the driver.
     - low
     - The charge is integrated over the input ramp alone, from its start to its end, and divided
       by VDD, separately for the rising and the falling ramp.
     - ``tests/test_delay.py`` (``test_plain_capacitor``: a 10 fF capacitor within 1% on both
       edges; ``test_rise_and_fall_apart``: a resistor to VPWR moves rise and fall apart by the
       charge it supplies). ``.ci/run`` runs them with ``make test``.
     - covered
   * - 23
     - On a fresh clone ``make test`` failed with "No module named pytest" and ``make audit`` with
       "No module named 'liberty'", although the README said both work on a fresh machine.
     - medium
     - Both targets first make the virtual environment ``build/venv`` with the pinned packages of
       ``requirements.txt`` and the package in editable mode.
     - ``tests/test_setup.py`` (``test_fresh_clone_makes_its_environment``). ``.ci/run`` runs
       ``make test``, which makes the environment first.
     - covered
   * - 24
     - 14 random points between the grid points (seed 20261220), each measured with a separate
       probe: 13 missed B, the worst by +18.1 ps at tt, +15.6 ps at ff and +72.4 ps at ss, all from
       bilinear interpolation on the 3 x 3 grid. This confirms finding 8 on the written tables.
     - high
     - Grid growth as in finding 8, which the adaptive step makes affordable.
     - The off-grid rounds of each ``reports/CORNER/verify.md``, as for finding 8. The four arcs of
       ss_100C_1v60 stay left out until its growth is finished.
     - partly covered
   * - 25
     - With grid growth, proving that a grown 6 x 6 grid misses nowhere takes about 4,000 probes
       per CI job, 27 to 40 minutes at 0.4 to 0.6 s per probe, so CI would take 47 to 60 minutes.
     - high
     - CI rebuilds the sample on the committed index points with no growth rounds. Growth runs in
       the committed verification run, and CI keeps its off-grid sample.
     - ``make sample`` reads ``grids.toml``, and ``make verify-sample`` probes the rebuilt sample.
       The measured CI time is given with its core count in the closing note of the change.
     - covered
   * - 26
     - At ss_100C_1v60 the last characterised index would give max_transition 5.0 ns on CLK and D
       and max_capacitance 1.186 pF on Q, while Q's own transition passes 1.5 ns near 0.35 pF. A
       dfrtp_4 driving 1.0 pF would pass OpenSTA's checks, and RESET_B, with no characterised grid,
       would get no limit.
     - medium
     - ``max_transition`` starts from the kit's ``default_max_transition``, so every input,
       RESET_B included, gets a limit. ``max_capacitance`` is the least load at which the output's
       rise or fall transition reaches ``default_max_transition``, interpolated linearly along the
       load axis on the worst row up to the related pin's ``max_transition``, and the last load
       index when the transition never reaches it.
     - ``tests/test_sta.py`` (``test_max_capacitance``: at ss OpenSTA reports a load violation
       just above Q's limit and none just below it, on ``lib/itwin_ss_100C_1v60.lib`` and on a
       written case library). ``tests/test_liberty.py`` (``test_capacitance_limit_interpolation``,
       ``test_max_capacitance_over_arcs``, ``test_max_capacitance_without_arcs``,
       ``test_slow_output_limit``).
     - covered
   * - 27
     - The dependent setup at the ss study point simulated its reference with the hold edge at
       iH = -505.9 ps and the setup edge at R = 4166.7 ps, less than one data ramp apart, so the
       reference pulse peaked at 88% of VDD (93% in pairing B, 85% at tt, 83% at ff). With iH
       corrected by finding 17, the reference pulse would peak at 34% and the reference probe would
       fail.
     - high
     - The relaxed end of the searched edge lies at least one full data ramp beyond the restrained
       edge and at least at R, and the reference is simulated there with the restrained edge in
       place. The deck refuses overlapping ramps in every reference probe. The relaxation check
       covers the dependent values at the study point.
     - ``tests/test_modes.py`` (``test_dependent_reference_apart``). ``tests/test_session.py``
       (``test_reference_with_overlapping_ramps_is_refused``,
       ``test_dependent_setup_against_the_waveform``). The relaxation check of the dependent values
       in each ``reports/CORNER/study.md``.
     - covered
   * - 28
     - In the dependent modes of an arc bound by the excursion clause (the latch's D hold, and the
       still pairing B of sdlclkp_2 GATE and SCE and of edfxtp_1 DE), the excursion at iH already
       sits at p x swing. The searched edge is left only the last 0.1 ps of the hold bisection, so
       the dependent value depends on where that bisection stopped.
     - medium
     - For an edge bound by the excursion clause, the excursion is simulated again with the
       restrained edge in place, and p x swing is allowed on top of it, as for the delay reference.
       The study report names the clause that bound each dependent value.
     - The latch and the still arcs are not built.
     - not covered yet
   * - 29
     - At the ss study point the margin sweep, starting at 1 ps and doubling at most 10 times,
       reaches 1024 ps, while the span from the independent to the dependent values there is
       2355 ps (setup, pairing A) to 2819 ps (hold, pairing B), so the sweep always stops at its
       cap.
     - medium
     - The starting margin is 1 ps per nanosecond of full data ramp, and at least 1 ps.
     - The margin sweep is not built.
     - not covered yet
   * - 39
     - A job wrote its results only when it was complete, so a stopped run lost hours of finished
       searches.
     - medium
     - Every finished search is appended to the job's journal, and ``--resume`` continues the job
       from it, so a stopped run loses at most the search in progress. The suggested split of a
       job into one pin and side state per run folder is not built, because dfrtp_4 has one
       constrained pin.
     - ``tests/test_journal.py`` (``test_stopped_job_resumes_without_repeating``: a job stopped
       during its fourth search resumes and repeats none of the first three). The split is not
       built.
     - partly covered

The same review found two lesser faults. The relaxation and convergence checks compared searches
that stop at 0.1 ps against a 0.05 ps limit, so a check could read only 0 or at least 0.095 ps.
Both checks now search again from 0.2 ps either side of the found value down to 0.01 ps
(``modes.fine``), against a baseline made the same way. A journal entry must also record what it was
made under. Each entry carries the commit, a hash of the deck and the integrator settings, and
``--resume`` refuses a journal made under others (``tests/test_journal.py``,
``test_other_settings_are_refused``, ``test_cut_off_and_garbled_lines``).

Findings of the repair runs
---------------------------

The first full run of the repaired method at the three corners, short probes that followed it, and
one fresh reviewer who read only the requirements and a summary of the plan changes (placement,
dependent modes, integrator, checks, journal, limits) gave the rows below. The reviewer's other
points did not hold against the design. The reference probe is judged on level and excursion only,
and the searched edge is allowed p on top of it, as the architecture says. The relaxed-skew loop
stops after 8 doublings. A probe whose output never switches fails before any crossing is measured.
The fine searches of the checks widen their bracket by doubling, as every search does, and found
moves of several ps.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 40
     - The dependent limits moved under the convergence check: by 0.056 to 0.444 ps at
       ss_100C_1v60 (2.5 ns, 2.5 ns) and by 0.375 ps for the dependent setup of pairing B at
       ff_n40C_1v95 (0.5 ns, 0.5 ns). That setup moved 0.41, 0.25, 0.14 and 0.08 ps for each
       halving of reltol and chgtol from 1e-4 and 1e-17, and by less than 0.01 ps when TMAX alone
       went from 100 to 10 ps. A dependent limit lies where the delay barely moves with the skew.
     - medium
     - The dependent searches and their checks run with ``reltol=5e-6 chgtol=5e-19``. At those
       settings the same probe runs moved the dependent values of both pairings by 0.037 ps or less
       when the settings were halved again, at the ss, ff and tt study points.
     - The convergence rows of the dependent values in ``reports/CORNER/study.md``.
       ``tests/test_session.py`` (``test_dependent_setup_against_the_waveform`` reads the threshold
       from waveforms made with the same settings).
     - covered
   * - 41
     - The relaxed end of a dependent search one data ramp beyond the restrained edge is not relaxed
       when the restrained edge sits at its own limit. At ff_n40C_1v95 (0.5 ns, 0.5 ns), pairing B,
       the reference with the setup edge at 881 ps and the hold edge at iH was 433.01 ps against a
       t0 of 388.46 ps, and doubling the relaxed end moved the dependent setup by 3.45 ps. Doubling
       the end until the reference settled did not work either: with the data-history drift of
       row 43 the reference still moved after 8 doublings at ss_100C_1v60 pairing A and on the
       plain netlist at every corner.
     - high
     - The relaxed end lies at F, where the restrained edge's own limit was found, or a full data
       ramp beyond the restrained edge where that is farther. In the run at commit 6af846c the
       relaxation check then moved the dependent setup of ff pairing B by 0.206 ps, and that miss
       stands in ``signoff/pending``.
     - ``tests/test_modes.py`` (``test_dependent_reference_apart``: the end at F, and a data ramp
       beyond a restrained edge far below the cold failing end). The relaxation rows of the
       dependent values in ``reports/CORNER/study.md``.
     - partly covered
   * - 42
     - ngspice keeps a measured ``when`` time to 7 significant digits, so an output crossing late in
       a window longer than 10 ns (every ss window) was known to 10 fs only.
     - low
     - The delay is measured by trig at the clock's crossing and targ at the output's, whose
       difference keeps 7 digits of its own.
     - ``tests/test_session.py`` (the pushout check against the probe waveform, with the delay read
       from the waveform within 0.5 ps). No test resolves the 10 fs step itself.
     - partly covered
   * - 43
     - At ss_100C_1v60 (2.5 ns, 2.5 ns), pairing A, the independent hold moved by 0.35, 0.63 and
       1.1 ps for successive doublings of F from 12.8 ns to 102.4 ns, and did not settle. t0 fell by
       0.04, 0.07 and 0.11 ps the longer the data had been high before the clock, at every integrator
       setting tried (TMAX 10 to 100 ps, reltol 1e-5 to 1e-4). Moving only the clock's idle time
       changed nothing. At (5 ns, 5 ns) the moves were 0.65, 1.15 and 1.9 ps.
     - medium
     - None yet: the cause, a node inside the cell that settles over more than 100 ns at 100 C,
       is not found. The relaxation check reports each miss, and each stands in ``signoff/pending``
       with its measured movement. The direct runs of the verification must place the fixed edge at
       the same F as the characterisation.
     - ``reports/ss_100C_1v60/study.md`` (the relaxation rows of pairing A, at commit 6af846c)
     - not covered yet
   * - 44
     - R stops when a doubling moves t0 by less than 0.05 ps, but at the ss hold boundary a t0 move
       of 0.04 ps moved the hold by 0.35 ps, about nine times as much. Between the checked points
       (the study point, the slowest data transition and the largest grid point) no check sees it.
     - medium
     - None yet. The checked points show where it matters (row 43).
     - The relaxation rows of ``reports/CORNER/study.md``, at the checked points only.
     - partly covered
   * - 45
     - A warm bracket that widens below the cold bracket's failing end, -(Tc + Td + 0.3 ns), brings
       the ramps together and is refused, so the arc fails, although F could be placed farther.
       A cell whose hold lies below that end would fail the same way. Not seen on dfrtp_4.
     - low
     - None yet. The failed arc is left out and listed, so it cannot pass unseen.
     - ``tests/test_deck.py`` (overlapping ramps refused). No test of a hold below the cold end.
     - not covered yet
   * - 46
     - A run started without ``--resume`` emptied the job's journal, and two work trees with
       different uncommitted changes on one commit recorded the same commit, so a journal made
       under one could be resumed under the other.
     - medium
     - A fresh run moves the last journal to ``journal.jsonl.previous``. The recorded commit of a
       modified tree carries the first 8 digits of a hash of its changes.
     - ``tests/test_journal.py`` (``test_fresh_run_starts_a_new_journal``). No test of the commit
       label.
     - partly covered
   * - 47
     - A comparison with settings twice as tight does not prove convergence. With moves shrinking
       by a ratio of 0.57 per halving, a step of 0.036 ps passes while about 0.08 ps of error
       remains.
     - low
     - None. The check is the specification's. The dependent settings were chosen one halving
       beyond the first that passed (row 40).
     - no test
     - not covered yet
   * - 48
     - ngspice may merge PWL breakpoints closer than a fraction of TMAX, which could be coarser than
       the 10 fs steps of the fine searches.
     - low
     - Not measured yet.
     - no test or run
     - not covered yet

Cases from a second review of the plan
--------------------------------------

A second review read the plan and the specification without simulating. Its case 3 is row 39.
The other three cases hold for the plan and concern parts not built yet, so each rule stands in the
description of its row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 49
     - sdfxtp_1 SCE and edfxtp_1 DE measured for one captured value only. With D = 0 and SCD = 1
       fixed, SCE's setup is never measured for capturing 0 through the other data path, so a
       larger constraint there would be written short and STA would pass a failing path.
     - high
     - SCE is measured with both opposite assignments of D and SCD, and DE with both Q states
       (D opposite to Q), and the larger value is written.
     - ``tests/test_sides.py`` (the larger of two side states per entry, in both orders, through
       the job in one and two sessions). sdfxtp_1 and edfxtp_1 at tt_025C_1v80 on the kit's grid in
       trial runs at commit bb15381: SCE hold fall differs by 100 ps between its two states, DE
       setup rise by 127 ps. Verification of these pins is not built.
     - partly covered
   * - 50
     - The off-grid and timed-path samples of CI cover dfrtp_4 at tt and ff only, so a table of
       another cell or of ss that interpolates 30 ps wrong in its last interval passes CI.
     - high
     - CI probes one off-grid point of every committed constraint table of every cell and corner at
       its interpolated value plus and minus B, and times a path at ss_100C_1v60 as well.
     - ``make verify-sample`` in ``.ci/run`` probes the centre of the last cell of every committed
       constraint table of every cell and corner at its interpolated value plus and minus B. The
       timed path at ss_100C_1v60 is not built, and the row ``spec:method:ci_samples`` of
       ``signoff/pending`` carries it.
     - partly covered
   * - 51
     - The plan keeps recovery, removal, minimum pulse width and the clear arc out of the first
       release and on the pending list, while no release may be made while the list holds a row.
     - medium
     - These arcs are not outside the first release. Their rows stand as not built yet, and no
       release is made until they are built and their rows are gone.
     - The rows ``spec:arc:...`` of ``signoff/pending``.
     - not covered yet


Findings of the margin sweeps
-----------------------------

Exploratory runs on this machine traced the contour of the extracted dfrtp_4 at the study point of
each corner and pairing before the sweeps were built (not committed), and one fresh reviewer read
only the requirements and the plan for the sweeps, the fit and the least-sum pair, with those
numbers. The rows below come from both. The committed run is the one named in each
``reports/CORNER/study.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 52
     - If the margin searches took the plain dependent modes' reference, recomputed with the
       restrained edge in place, each margin pair would allow up to (1 + p) squared times t0, no
       sweep point would lie on the contour of the independent values, the slope -1 fit would mix
       points of different contours, and a least-sum pair would fail a direct run against t0.
     - high
     - Every margin and contour search is judged against t0 at F, as the independent searches are.
       The plain dependent values keep their own reference, and the contour plot marks them apart.
     - The direct run at every least-sum pair in ``reports/CORNER/study.md``.
       ``tests/test_contour.py`` (a contour search and a pair check on a synthetic flop).
       ``tests/test_pairs.py`` (the committed tt pair in a fresh session).
     - covered
   * - 53
     - The contour searches run with the tighter settings of the dependent searches, while t0, iS and
       iH came from the production settings. A difference between the two larger than the first
       margin (1 ps at tt and ff) would place the restrained edge inside its own limit at the first
       step, so the relaxed end would fail. In the exploratory runs the two settings gave iS and iH
       within 0.08 ps and t0 within 0.03 ps of each other at the six study points.
     - medium
     - t0, iS and iH are simulated again with the contour's settings at the study point, and the
       margins are added to those values. The report gives both sets.
     - The t0 and independent table of the margin sweeps in ``reports/CORNER/study.md``.
     - covered
   * - 54
     - The sum is flat at its least (finding 6). In the exploratory runs, polynomials of degree 2
       to 4 fitted to the sum against the difference of hold and setup moved the split by up to
       47 ps at ss_100C_1v60 pairing B while the least sum moved by less than 3.5 ps, and a
       smoothing spline with its weight chosen by cross-validation followed the 0.1 ps noise of
       the searches. The hold span where the fitted sum stays within 1 ps of its least was 25 to
       98 ps.
     - medium
     - A hyperbola with a tilt term (five parameters, convex) is fitted. It is refused with fewer
       than 6 points, with no least among the points, or where the contour turns in the window. The
       report gives the hold span within 1 ps, the least measured sum and the fit's rms residual.
       In the run at commit 5e5209c one fit over the whole window of ff_n40C_1v95 pairing B (23
       points, rms 1.75 ps) put its least 2.05 ps above the least measured sum. Fitted again over
       the 9 points nearest the first least, the same points gave rms 0.02 to 0.13 ps and a least
       within 0.2 ps of the least measured sum at all six study points, so the fit is now made in
       those two stages.
     - ``tests/test_contour.py`` (known least, another shape with noise on a narrow and on a wide
       window, the refusals, and a slope of the sum of 0.999 and 1.001 at the window's ends). The
       pairs table of each study report.
     - covered
   * - 55
     - In the run at commit 0759a7c, 11 of the 12 sweeps stopped at their cap. Only the
       Dependent-Hold sweep of tt pairing A settled, on its tenth doubling (0.72 ps). The searched
       edge settles only once the restrained edge is about a full data ramp beyond its own limit: at
       tt pairing A the Dependent-Setup result moved 24.8 ps between the margins of 512 and 1024 ps
       and then equalled iS within 0.01 ps.
     - low
     - None to the count limit, which the specification sets. A sweep that stops at its cap is
       reported so, with its last move and its last result's distance from the independent value.
       The least-sum step of each sweep is its eighth or ninth of eleven (margins of 128 and 256 ps
       at tt and ff, 533 to 2133 ps at ss), and the sums rise after it.
     - The sweep table of each study report. ``tests/test_contour.py`` (a sweep that settles at
       exactly its tenth doubling and one that stops at its cap).
     - covered
   * - 56
     - With the least sum at the first or last step of a sweep, the window has one neighbour only,
       and the slope -1 point may lie outside the traced contour.
     - low
     - The window then runs from that step to its only neighbour, and a least outside the points
       refuses the fit. The margin sweeps of that pairing then end in an error, the report says so,
       ``itwin study`` fails and ``pairs.csv`` leaves the pair out. The window is not widened by
       more searches.
     - ``tests/test_contour.py`` (the window at the first step, and the refusal of a least outside
       the points). ``tests/test_study.py`` (margin sweeps that ended in an error).
     - covered
   * - 57
     - The direct run at the pair repeats the last probe of the search that found it, in the same
       window, and its 3 ps checks show only that the pair lies on the contour, not that its sum is
       the least.
     - medium
     - ``tests/test_pairs.py`` runs the committed tt pair of pairing A again in a fresh session, with
       t0 simulated again. The report gives the least measured sum of every contour point beside
       the pair's sum. Direct searches at the pair's hold plus and minus 40 ps, which would test the
       least, are not built.
     - ``tests/test_pairs.py``. The pairs table of each study report.
     - partly covered
   * - 58
     - The issue starts the margin at 1 ps, while the architecture starts it at 1 ps per ns of full
       data ramp and at least 1 ps (finding 29).
     - low
     - The architecture's rule is used. It gives 1 ps at the tt and ff study points and 4.17 ps at
       the ss one.
     - ``tests/test_contour.py`` (first margins at 0.5, 0.6, 0.61 and 2.5 ns). The first margin in
       each study report.
     - covered
   * - 59
     - The contour points and the least-sum pairs carry no relaxation or convergence check, while
       the plain dependent values at the same study points moved by up to 0.312 ps when their
       relaxed end was doubled.
     - medium
     - None yet.
     - Not covered.
     - not covered yet


Findings of the verification
----------------------------

The unseen-skew sweeps and the off-grid checks of dfrtp_4 at the three corners, and one fresh
reviewer who read only the requirements and the plan for ``itwin verify``, its CI sample and
``itwin grow``, gave the rows below. The runs are the ones named in ``reports/CORNER/verify.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 60
     - Splitting both intervals of every cell whose centre misses spreads a curvature near the
       smallest transitions over the whole grid. In a first growth run at tt and ff, the 7 cells
       that missed on the 5 x 5 grid lay along the first row and the first column, so every interval
       of both axes was split (9 x 9), and a third round could have reached 17 x 17, which no CI job
       could rebuild in 60 minutes.
     - high
     - The four edge midpoints of each cell whose centre misses are searched too. An interval is
       split where its edge midpoint misses, else the axis with the larger edge error.
     - ``tests/test_grow.py`` (the split in both orders of the axes, and a centre that misses with
       no edge that does). The rounds of each ``reports/CORNER/verify.md``.
     - covered
   * - 61
     - A table that still misses B between its grid points after the third growth would stay in the
       library with nothing but a failed check, although a model that misses must be left out and
       listed by name with its error. Leaving out one table of a timing group makes OpenSTA skip
       that check without a message.
     - high
     - The constraint arc that still misses is marked as an error in the result, so the Liberty
       writer leaves it out, and ``itwin liberty`` refuses to write it without its row in
       ``signoff/pending`` keyed by the arc, whose reason gives the measured error.
     - ``tests/test_grow.py`` (an arc whose checks miss is marked with its worst error, and one
       whose checks pass is kept).
     - covered
   * - 62
     - The constraint median against the kit moves with the grown grid, because signoff
       interpolates the kit's 3 x 3 table at every inserted point, and the study report computed it
       from the result files of the study run on the kit's grid.
     - high
     - The study report's kit comparison reads the constraint tables of the written libraries,
       which signoff reads, and gives signoff's own figure beside it.
     - ``tests/test_study.py`` (a written library compared with the kit). The kit comparison of
       ``reports/tt_025C_1v80/study.md`` and the signoff goal in every ``.ci/run``.
     - covered
   * - 63
     - Where the failing probe next to the crossing is not a pushout, no delay can be
       interpolated, and taking the failing probe's skew as the crossing is lenient for an
       optimistic value: a 20 ps value 2.4 ps below its crossing would read -1.9 ps and pass.
     - medium
     - The crossing is then known only between the two probes, and the value is judged against the
       end farther from it.
     - ``tests/test_verify.py`` (that case, and one on either side).
     - covered
   * - 64
     - The worst difference of a table was ranked by its size, while B depends on the value, so a
       2.1 ps difference at 10 ps (B 2 ps) would rank below a passing 2.5 ps at 100 ps (B 3 ps).
     - low
     - The worst is the largest share of its own bound.
     - ``tests/test_verify.py`` (both orders, across the 40 ps step of B).
     - covered
   * - 65
     - A committed library on an older grid than ``grids.toml`` would be checked by CI at two
       points only, and only the tt and ff sample is rebuilt.
     - low
     - ``itwin verify`` refuses a library whose grid is not the one of ``grids.toml`` or the kit,
       in the sample of CI too.
     - ``make verify-sample`` in ``.ci/run``.
     - covered
   * - 66
     - The bilinear interpolation that the off-grid checks use is tested only against a hand
       calculation, so a swap of the two axes that OpenSTA and itwin would read differently could
       pass on a square grid.
     - medium
     - The variables of every written table must be related_pin_transition then
       constrained_pin_transition, or verification stops. OpenSTA's own lookups of the committed tt
       library on the timed path are held to itwin's bilinear interpolation.
     - ``tests/test_grow.py`` (bilinear by hand on a table whose corners all differ, in the last
       interval of both axes). ``tests/test_paths.py`` (OpenSTA's arrival, slew, setup and hold
       against itwin's interpolation within 5 fs, at clock transitions of 0.5, 0.6 and 1.4 ns: on
       the grid, off it in both axes, and in the last clock interval; the data transition of the
       path, 46 to 57 ps, lies in the first interval only).
     - covered
   * - 67
     - The relaxation checks of the slowest data transition ran on the study run's kit grid, so the
       rows that growth added at that data transition carry no relaxation check.
     - medium
     - The study runs again on the grown grids, so every row of the slowest data transition is
       checked. At tt every check passed (60), at ff one at the study point did not (0.206 ps), and
       at ss pairing A's independent hold moved 0.49 to 0.68 ps on every row at 5 ns, against the
       0.05 ps limit. The unmet figures are listed in ``signoff/pending``.
     - ``itwin characterise --study`` on the grown grids at commit eb23d25 (tt, ff) and 74959d4
       (ss), ``reports/CORNER/study.md``.
     - covered
   * - 68
     - One session per job kept an ss job on a 9 x 9 grid on one core for about an hour, and rows
       searched side by side would start the first point of each row from no estimate instead of
       the row above, so the bracket, and the result within the 0.1 ps tolerance, would depend on
       the count of sessions.
     - medium
     - ``--workers N`` runs the first column of every row in the job's own session, then the rest of
       each row in one of N sessions, each in its own run folder, so every search starts from the
       estimate it has in one session. A growth checks its off-grid points, and ``itwin verify``
       sweeps its values, side by side in the same way, since each starts from the written table.
     - ``tests/test_workers.py`` (a 4 x 5 grid in one and three sessions with a search whose result
       depends on its estimate: equal estimates and values). dfrtp_4 at tt_025C_1v80 on the kit's
       3 x 3 grid at commit 15ed87d with ``--workers 1`` and ``--workers 2``: every constraint, point
       and delay equal (255 s against 202 s). ``itwin verify --sample`` of the committed tt library
       at commit 5eb2b50 with one and two sessions: every value and probe equal.
     - covered
   * - 69
     - A timed path held to 10% of its total mostly tests clock-to-Q: at tt a hold-breaking skew of
       about 500 ps lets 50 ps of hold error pass, and the worse edge alone would pass a library
       whose rise and fall tables were swapped, since both worse edges agree.
     - high
     - Each edge of the launched value is held to 10% on its own, and the constraint part of each
       edge (the least period less the launch delay, or the launch delay less the breaking skew) is
       held to 2B against the library's setup or hold (row 101).
     - ``tests/test_paths.py`` (each edge just past 10% in both directions, a swap of the setup
       tables and of the hold tables in a copy of the library caught at every clock transition of
       the sample, the constraint part just past 2B, and by hand from the case file). The constraint
       part in ``reports/CORNER/paths.md`` at tt and ff.
     - covered
   * - 70
     - The timed path ran at one clock transition, and the launch flop's Q reaches the capture D
       with a 35 to 57 ps transition, so only the first interval of the data axis of the constraint
       tables is ever timed against ngspice.
     - medium
     - The path is timed at every clock transition of the kit's grid. A load on the launch Q net,
       which would reach the slower data transitions where the grids were grown, is not built.
     - ``reports/CORNER/paths.md`` (three clock transitions per corner); ``make paths-sample`` in
       ``.ci/run``. The data axis beyond its first interval is not covered.
     - partly covered
   * - 71
     - The clock-to-Q arcs of the written library could come from the kit, whose ff tables were made
       with other models, and then the timed path at ff would compare the kit's arrival with
       ngspice.
     - high
     - None needed: every delay table in the written library is measured by the project's own
       ngspice runs, and the path report gives each edge's ngspice launch delay beside OpenSTA's
       arrival.
     - ``reports/tt_025C_1v80/paths.md`` and ``reports/ff_n40C_1v95/paths.md`` (launch delay against
       arrival within 4.1 ps at commit 02b47b2).
     - covered
   * - 72
     - At ss and ff the kit is unlike the installed models, so no kit comparison would see a deck
       that ran ff models at 27 C or 1.80 V.
     - medium
     - The deck takes its temperature and supply from the kit library of the corner. A test holds
       them, and the process section, to the corner's own name.
     - ``tests/test_deck.py`` (the three corners: process, temperature and supply of the header and
       of the deck against the name).
     - covered
   * - 73
     - At ss (2.5, 5) ns pairing A the contour placement's warm bracket widened only about 5 ns and
       stopped short of a contour value that lies farther out at the slowest ramps, so the audit
       failed there.
     - medium
     - The placement searches again up to the searched edge's relaxed end when the warm bracket
       finds no pass.
     - ``tests/test_audit.py`` (a placement far beyond the warm bracket).
     - covered
   * - 74
     - Away from the study point the least measured sum comes from one or two contour placements on
       the arms of the contour, and 21 of 36 placements at tt had no pass, because a kit entry below
       its own independent value leaves the partner's placement with no passing skew. The shortfall
       then overstates the distance to the contour's own least sum (34 ps above the least-sum pair
       at the tt study point).
     - medium
     - A passing kit pair counts as a measured sum, so a passing pair never lies below it. A knee
       placement at every kit point (both edges moved out from their own independent values by a
       common offset) is not built, and the report names the source of each least sum.
     - ``tests/test_audit.py`` (a passing kit pair counted). The knee placement is not built.
     - partly covered
   * - 75
     - The audit's contour placements and direct runs carry no relaxation or convergence check, as
       the contour points of the study do not (row 59).
     - medium
     - None yet.
     - Not covered.
     - not covered yet
   * - 76
     - A delay table that failed left the output's load capacitor at its last grid load, so every
       later constraint probe of the job ran at that load.
     - medium
     - The load is set back whether or not the table succeeds, and each output has its own
       capacitor.
     - ``tests/test_falling.py`` (each output keeps its own load).
     - covered
   * - 77
     - A falling clock's ramps took the rise slew thresholds.
     - low
     - The window and the delay tables take the thresholds of the capturing edge. The relaxed
       skew, the cold bracket, the pin capacitance and the timed path still size their margins with
       the rise thresholds, which equal the fall ones in this kit (20% and 80%).
     - ``tests/test_falling.py`` (the clock ramp of the capturing edge).
     - partly covered
   * - 78
     - An inverted output (Q_N) measured as if it followed the captured value would write its rise
       and fall tables swapped.
     - high
     - Whether an output takes the captured value or its inverse is read from its function, and
       the inverted output's cell_rise is measured from the edge that captures 0.
     - ``tests/test_falling.py`` (inverted output delays; swapping either output's polarity fails).
       ``tests/test_falling_liberty.py`` (the kit's Verilog model simulated with Icarus Verilog
       against the written ff group and the Q and Q_N functions).
     - covered
   * - 79
     - dfbbn_1 at tt_025C_1v80 on the kit's 3 x 3 grid (trial run at commit d2fb4a1): constraints
       20.4% and delays 8.0% from the kit in median, Q's rise transition at the largest load 1783
       against 1502 ps, and the off-grid sample misses at (1, 1) ns in all four tables. The
       extracted netlist that signoff writes gives no device its diffusion lengths (sa, sb, sd), so
       every device runs at the models' reference length with the stress effect off. A single-finger
       W = 1 um pfet then carries 133.7 uA against 154.3 uA with sa = sb = 0.27 um, and dfbbn_1's
       single-finger output stages rise slowly, while dfrtp_4's four-finger stage sits near the
       reference. With sa = sb = 0.27 um set on every device in a scratch session (not a fix, the
       netlist untouched), dfbbn_1's delays came within 1.4% of the kit in median.
     - high
     - tool: the extraction is signoff's, and is neither edited nor worked round. The row stands in
       ``signoff/pending``, and the cell is not committed. Its grids were grown by ``itwin grow`` at
       commit 9e8d9f5 (kept in ``grids.toml``): 8 x 10 points at tt with one cell still missing
       (setup_falling rise_constraint 2.11 ps against 2.00 ps at (0.1325, 0.040625) ns) and at ff
       with none; at ss the growth stopped (row 92).
     - The plain against extracted comparison and the device currents at commit 801812b (scratch
       runs, not committed).
     - not covered yet
   * - 80
     - The timed path deck and its OpenSTA netlist hold dfrtp_4 only, so a new cell has no timed
       path, and the kit's non_seq_setup and non_seq_hold arcs between SET_B and RESET_B of
       dfbbn_1 are in no list.
     - medium
     - ``itwin paths`` writes the deck and the OpenSTA netlist of any cell with one constrained pin
       from its ports, with the other outputs loaded in the deck and left open in the netlist, and
       takes a falling launch edge's time off the arrival. The non_seq arcs are not built, and
       dfbbn_1 stands in ``signoff/pending`` as a cell not built.
     - ``tests/test_paths.py`` (the dfrtp_4 netlist equal to the one written by hand, the dfbbn_1
       deck with Q_N loaded, and OpenSTA timing a dfbbn_1 path on the kit's tt library, checked by
       hand against its report). No dfbbn_1 path has been run in ngspice, and sdfxtp_1 and
       edfxtp_1, which have more than one constrained pin, have no path.
     - partly covered
   * - 81
     - A growth that brings back arcs left out by an earlier one stopped right after its
       characterisation, because their rows in ``signoff/pending`` were then stale, so its check
       round never ran (ss_100C_1v60 at commit 74959d4, after the 12 x 12 characterisation).
     - medium
     - Within a growth a stale row is reported and the libraries are still written. The rows are
       checked once the growth ends, and a stale one then stops the run.
     - ``tests/test_cli.py`` (a stale row within a growth, and at the end of one that missed
       nowhere).
     - covered
   * - 82
     - A job started the probes of a pin with side states in the idle state, not its first side
       state, so the first edfxtp_1 trial measured DE with D at the wrong level.
     - medium
     - The probes of each pin start in its first side state.
     - ``tests/test_sides.py`` (every pin's probes start in a side state; the test fails on the
       earlier code).
     - covered
   * - 83
     - Delay tables and pin capacitances of sdfxtp_1 and edfxtp_1 are measured in one side state
       only (SCE = 0 and SCD = 0, or DE = 1), with the other inputs low.
     - medium
     - None yet.
     - Not covered.
     - not covered yet
   * - 84
     - edfxtp_1 D setup fall at tt (0.5, 0.5) ns is 395.6 ps against the kit's 309.6 ps, 107 ps in
       median over that table, with no cause found (trial run at commit bb15381).
     - medium
     - None yet. The cell is not committed.
     - Not covered.
     - not covered yet
   * - 85
     - The written Liberty names neither the side state nor the criterion behind each table, and
       leaves out ``nextstate_type``, which the kit's cells carry.
     - low
     - None yet.
     - Not covered.
     - not covered yet
   * - 86
     - The study point, ``itwin verify``, ``itwin grow``, the audit and the timed path cannot serve a
       pin with side states, so sdfxtp_1 and edfxtp_1 cannot go through the whole method yet.
     - high
     - ``itwin verify``, ``itwin grow`` and ``itwin audit`` measure such a pin in each side state and
       judge the larger value (rows 120 to 126). The study point and the timed path are not built,
       and the commands leave out a cell listed as not built, so ``make audit`` keeps to the built
       cells.
     - ``tests/test_verify.py``, ``tests/test_grow.py`` and ``tests/test_audit.py`` (side states in
       both orders on synthetic probes). A trial ``itwin verify --sample`` of edfxtp_1 at tt on the
       kit's grid at commit 397fc51, which passed at the study point of all eight tables. The study
       point and the timed path have none.
     - partly covered
   * - 87
     - A still arc's relaxed skew is the first skew that passes, so the other edge of its searches
       may sit within one step of its own limit, and the searched value then carries the two edges'
       interaction that only the study point should show.
     - high
     - None yet. A relaxation check of the still arcs (R, 2R and 4R agreeing within 0.2 ps) would
       show it.
     - Not covered.
     - not covered yet
   * - 88
     - The ff group's clear_preset_var values and the test_cell group are checked only against the
       kit's Verilog model, so a netlist that gives Q = Q_N = 1 with SET_B and RESET_B both low would
       go unseen.
     - medium
     - None yet. An ngspice case with both asynchronous inputs asserted and released in each order
       would check the netlist itself.
     - ``tests/test_falling_liberty.py`` and ``tests/test_select_liberty.py`` (the groups against the
       Verilog model). The netlist is not checked.
     - partly covered
   * - 89
     - Pin capacitances are measured with the other inputs low, which deselects some inputs (edfxtp_1
       D with DE = 0, sdfxtp_1 SCD with SCE = 0) and asserts both of dfbbn_1's asynchronous inputs,
       so the written input loads may be the smallest of the cell's states.
     - medium
     - None yet.
     - Not covered.
     - not covered yet
   * - 90
     - dfbbn_1's constraints are judged on Q alone, so a Q_N that pushes out more or glitches near
       the boundary is not seen.
     - medium
     - None yet.
     - Not covered.
     - not covered yet
   * - 91
     - Bisection assumes one boundary between pass and fail. A pass island near the boundary, or a
       probe verdict flipped by integrator noise, would be written without a warning.
     - low
     - ``itwin verify`` sweeps 4 ps either side of every written value in 0.5 ps steps and fails on
       a second crossing. A wider dense scan is not built.
     - ``tests/test_verify.py`` and ``reports/CORNER/verify.md`` (tt and ff). The cells other than
       dfrtp_4 are not verified.
     - partly covered
   * - 92
     - dfbbn_1 at ss_100C_1v60, pairing A at the 5 ns clock transition: the output delay still moves
       by more than 0.05 ps after 8 doublings of the relaxed skew (to 3.2 us), so the placement fails
       and the setup_falling rise and hold_falling fall arcs cannot be measured there (trial growth
       at commit 9e8d9f5).
     - medium
     - None yet. A probe series at commit b323266 (data transition 2.5 ns, production settings)
       measured t0 falling from 2250.28 ps at a relaxed skew of 6.25 ns, by 0.07 ps at the first
       doubling and about 0.9 ps at the last ones, to 2244.97 ps at 6.4 us after 10 doublings,
       following node a_1112_329 between the slave input's two series pull-ups at 39.1 ps/V. The data's rising edge lifts that node about 0.19 V above VDD and it
       leaks back with a local time constant that grows from 0.9 to 8.4 us. From the DC start with no
       setup edge, t0 is 2243.11 ps and moves by 0.002 ps over the doublings. The fix proposed, not
       built or reviewed: where the edge-start t0 still moves after 8 doublings, judge the
       independent searches against the smaller of t0 at F and the DC-start t0, report the move as a
       relaxation move, and run the pin's DC-start searches. The same node likely gives dfbbn_1's
       plain-netlist relaxation failure and DC-start hold band at tt, which was not simulated.
     - Not covered. dfbbn_1 stays listed as not built at ss.
     - not covered yet

Findings of the hot corner and the timed paths
-----------------------------------------------

This section keeps findings 30 to 36 and the lesser faults of the "Design review of the first plan"
(sections "Review after the grown grids, the audit and the timed paths landed" and "Review of the
revised plan (after findings 30 to 32)"), the case that the first placed growth at ss found (row 98),
and the cases of one fresh reviewer who read only the requirements and the revised plan of the hot
corner, the timed paths and the job control (rows 99, 100 and 106 to 108).

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 93
     - ss_100C_1v60, study point, pairing A: the independent hold moves 0.35, 0.63 and 1.1 ps toward
       the permissive side as the setup edge goes from 12.8 to 102.4 ns, and never settles, because
       node a_651_413 of the master feedback floats about 0.19 V above VDD after the data rises and
       leaks back over microseconds. A check that failed on a move either way left 17 relaxation rows
       standing and ``make audit`` ending in failure by design.
     - medium
     - The written value is the most restrictive over every relaxed distance from F outward. The
       relaxation check fails only on a move of 0.05 ps or more toward the restrictive side, and a
       permissive move is printed with its size. Where a pin's relaxation check sees a permissive move
       of 0.05 ps or more, its setup and hold are also searched from the DC start at every grid point
       and the study report gives the history band.
     - ``tests/test_modes.py`` and ``tests/test_study.py`` (moves of plus and minus 0.049 and 0.051 ps,
       an entry without its signed move refused). ``tests/test_history.py`` (the trigger at -0.051,
       -0.049 and +0.06 ps). ``tests/test_dc_start.py`` (the DC-start hold at the ss study point
       24.61 ps below the edge-start one). The relaxation tables and history bands of
       ``reports/ss_100C_1v60/study.md`` and ``reports/ff_n40C_1v95/study.md``.
     - covered
   * - 94
     - ss_100C_1v60, D tables after three midpoint growths (12 x 12 points): bilinear interpolation
       missed by up to +10.3 ps in setup and -9.4 ps in hold (bound 3 ps), so the four tables were
       left out and the hot corner had no setup or hold check, no timed path and no entry audit.
     - high
     - ``itwin grow`` places the index of each axis from a line scan at 12 geometric points on the
       first and last index of the other axis, so that h^2 |f''| / 8 stays below B / 2 in every
       interval, and then inserts midpoints where a cell centre or a line-scan value still misses,
       up to 24 points per axis.
     - ``tests/test_grow.py`` (the second difference on an uneven spacing by hand, the demand in both
       orders of its lines, the rule just inside and past, the fewest points, the count limit, the
       line-scan search at (0.165625, 0.788125) ns against the earlier searches: 326.10 against
       326.12 ps and -259.51 against -259.49 ps). ``itwin grow`` at commit 2dda2d6: 17 x 17 points, all
       256 cell centres and 192 line-scan values within B (worst +2.19 ps against 3 ps), in
       ``reports/ss_100C_1v60/verify.md``.
     - covered
   * - 95
     - A search's bracket and F depend on its neighbours, so a library pieced together from searches
       made while the index grew differs from the one that CI rebuilds in index order.
     - high
     - Every characterisation of a growth is a full pass over the whole index in its own run folder
       (``build/grown/roundN``), in the order that CI rebuilds it, and a resumed job refuses a journal
       made on another grid.
     - The ``[[rebuilt]]`` entries of every ``.ci/run`` (tt and ff). At ss the library of the study
       run at commit 549cd14 was compared with the growth's own full pass at commit 2dda2d6.
     - covered
   * - 96
     - ss (2.5, 2.5) ns, pairing A hold: the written value at F is 24.6 ps above the value from the
       DC start, so a direct run with the data settled misses B by about 21 ps, and the audit would
       flag a shipped hold for the start state of the kit's characterisation rather than the cell.
     - high
     - The history is stated (the other data edge at F, after a priming clock edge) in the Liberty
       header and the guide. The study writes the history band of every grid point to
       ``reports/CORNER/history.csv``, and the audit calls an entry optimistic only below the band
       and names an entry flagged against the written value alone history-dependent.
     - ``tests/test_audit.py`` (an entry just past each end of the band in both directions, a band
       with its DC-start end above and below the written value, a garbled or missing row).
       ``reports/ss_100C_1v60/findings.md`` and ``reports/ff_n40C_1v95/findings.md``.
     - covered
   * - 97
     - A hand-placed 16-point ss index gives h^2 |f''| / 8 of 2.1 to 3.4 ps per axis between 0.32125
       and 0.45 ns, above B / 2, so a cell centre there can miss by about 4 ps.
     - medium
     - No index is placed by hand. The rule places the points, and the cell-centre check judges them.
     - ``reports/ss_100C_1v60/verify.md`` (the demand at every scan point and the placed index).
     - covered
   * - 98
     - ss_100C_1v60, (0.2081, 0.01) ns, pairing B: the output delay moved 0.004 ps from 600 to
       1200 ps, so R was 600 ps, while node a_543_47 of the master moved 162 mV and the independent
       hold 8.9 ps between those two distances. The point's R stopped one doubling short of its
       neighbours', so its hold stood 9 ps above its table's curve, every growth round split the
       intervals beside it again, and the first placed growth (commit 2c76dc4) went to 21 clock
       points without the two cells beside it passing.
     - high
     - F is at least twice R, one doubling past the settling of the delay. One doubling further the
       hold moved 0.3 ps at that point and 0.4 ps at (0.1656, 0.01) ns, and 0.0 ps the next.
     - ``tests/test_modes.py`` (F at twice R, and at the clearance where that is farther). The growth
       at commit 2dda2d6, where no cell of the placed 17 x 17 grid missed.
     - covered
   * - 99
     - A DC-start value above the written one would leave the written value optimistic for data that
       has settled, and the history band only reported it.
     - high
     - ``itwin study`` fails where a DC-start value lies more than 0.15 ps above the written one (the
       relaxation limit plus the 0.1 ps tolerance of the two searches).
     - ``tests/test_study.py`` (0.149 and 0.151 ps above, and 30 ps below). The ss study at commit
       549cd14 found 11 of the 289 points of D setup_rising rise_constraint more than 0.15 ps above
       (worst +0.23 ps at (5, 4.4875) ns), so ``itwin study`` fails there and the row stands in
       ``signoff/pending``; no other table at ss or ff has a DC-start value above its written one
       (``reports/ss_100C_1v60/history.csv``, ``reports/ff_n40C_1v95/history.csv``).
     - covered
   * - 100
     - Where the two axes bend opposite ways their errors cancel at a cell centre, and the edge
       midpoints are searched only where a centre misses, so a miss along a grid line can pass.
     - medium
     - Every line-scan value lies on an outer grid line and is compared with the written table,
       without simulating, and the interval of a value that misses is split too. The edge midpoints
       of inner grid lines are still searched only where a centre misses.
     - ``tests/test_grow.py`` (a scan value 3.5 ps off in the last interval is found on its axis and
       interval). The line-scan table of ``reports/ss_100C_1v60/verify.md``.
     - partly covered
   * - 101
     - tt_025C_1v80, 0.01 ns clock: swapping the rise and fall setup tables of the written library
       moved the least-period figures by +8.3% and -6.9%, inside the 10% path bound, and a swap of
       the hold tables passed there too. The path figure is mostly the launch clock-to-Q, and
       ``itwin verify`` reads the tables through the writer's own mapping, so no check saw a swapped
       edge.
     - high
     - The constraint part of each edge of each path (the least period less the launch delay to D
       in ngspice, or the launch delay less the hold-breaking skew) is held to 2B against the setup
       or hold that OpenSTA looked up, and ``itwin paths`` fails on a miss.
     - ``tests/test_paths.py``: the setup tables and, in a second case, the hold tables swapped in a
       copy of the committed tt and ff libraries, timed by OpenSTA against the ngspice figures of the
       run at commit f048551 (``tests/cases/paths/ngspice_dfrtp_4.toml``), fail at all six clock
       transitions of the sample. At the 0.01 ns clock the hold swap is caught by about 2 ps only
       (the two hold tables differ by 5 to 6 ps there), on one edge at each corner.
     - covered
   * - 102
     - The constraint part carries the table's own error, the error of the data slew that OpenSTA
       takes from a transition table and the difference between the real Q waveform and a straight
       ramp, 2.14 ps in the committed runs, so a bound of B would fail a correct library near zero,
       where B is 2 ps.
     - medium
     - One class bound of 2B (6 ps, 10% between 40 and 60 ps, 4 ps within 40 ps of zero), taken at
       the ngspice part, with that measured reason in the guide and the report. It still catches
       the 14 to 45 ps between the rise and fall setup tables.
     - ``reports/tt_025C_1v80/paths.md`` and ``reports/ff_n40C_1v95/paths.md`` (run at commit
       f048551): every constraint part within 2B, the largest difference 2.14 ps. The rise edges
       differ one-sidedly at every clock transition (the library setup 1.68 to 2.14 ps below the
       ngspice part, the hold 1.65 to 2.01 ps above it), the fall edges within 0.4 ps.
       ``tests/test_paths.py`` (a part just past 2B in both directions).
     - covered
   * - 103
     - ``paths._report`` compared OpenSTA's single-precision times at a 20 ns period against a 2 fs
       consistency limit, where one float step is 1.9 fs, so a consistent report could be refused
       (arrival 0.601721, library setup 0.043028 and slack 19.441305 ns gave a 2.0 fs difference).
     - low
     - The STA clock period is 1 ns, near the figure, and the check counts whole steps of the last
       printed digit: one step is accepted, two are refused.
     - ``tests/test_paths.py`` (the reported numbers above, and a report one and two steps off).
     - covered
   * - 104
     - CI did not map a design with Yosys onto the written libraries, which the requirements ask for
       on every landing.
     - medium
     - ``itwin map`` (``make map`` in ``.ci/run``) maps a four-bit counter with an active-low reset
       onto every merged library, every register onto a written cell by ``dfflibmap`` and the logic
       onto the kit's cells by ``abc``, fails unless every register matches a written cell directly,
       and simulates the mapped netlist with the kit's Verilog models against the source over 200
       seeded vectors. Designs with a falling-edge register or a latch wait for dfbbn_1 and dlxtn_2.
     - ``tests/test_map.py`` (a register no written cell serves, a garbled library, an inverted D
       in a copy of the mapped netlist, missing tools). ``make map`` in every ``.ci/run``.
     - covered
   * - 105
     - A DC start with ``.nodeset`` on the output alone does not choose the stored state of dfrtp_4:
       no node of its storage loops follows Q, so at ss_100C_1v60 the operating point lands on
       Q = 0 whatever Q is set to, and every DC-start probe of pairing B fails its check that the
       output sits at its old level.
     - medium
     - The DC-start deck of each pairing sets the output to its old level and every internal node of
       the cell to the rail nearest its voltage just before the capturing edge in the edge-start
       reference probe at F, at the study point of that pairing. Node sets are only the first guess
       of the operating point, so the floating node is rounded to a rail and not copied in. The
       check that the output sits at its old level stays, so a wrong output state is an error.
     - ``tests/test_dc_start.py`` (pairing A with pairing B's node sets, and pairing B with only Q
       set, raise; the DC-start hold at the ss study point 24.61 ps below the edge-start -506.47 ps
       and t0 3.30 ps below 1244.76 ps, against 24.6 and 3.3 ps measured in the study of finding
       30; the node figure names a_651_413). A state hidden inside the cell that the output does
       not show is not checked.
     - partly covered
   * - 106
     - The DC start removes the priming clock edge as well as putting the other data edge at an
       infinite distance. At the ss study point a doubling of the setup distance from 12.8 ns moves
       the hold 0.35 ps, so the part of the 24.6 ps band that comes from the idle clock rather than
       from the data's last edge is not known, and a design with a free-running clock may sit nearer
       the written value.
     - medium
     - None yet. A start that keeps the priming edge with the setup edge microseconds away would split
       the two.
     - Not covered.
     - not covered yet
   * - 107
     - Both ends of a setup band start with the data at its old level from t = 0. A rising data edge
       shortly before pairing B's falling setup edge, which is the edge that leaves a_651_413 above
       VDD, is never simulated.
     - medium
     - None yet.
     - Not covered.
     - not covered yet
   * - 108
     - A journal keyed on its input files alone would reuse searches after a change of grids.toml (a
       search's bracket comes from its neighbours), of the kit Liberty (thresholds, p, index grids) or
       of the simulator.
     - medium
     - The journal settings also hold hashes of the resolved constraint grids, of the kit Liberty of
       the corner, and the ngspice version line.
     - ``tests/test_journal.py`` (a changed netlist, cell entry, grid, kit Liberty and ngspice
       version each refused and named, and the job resuming once all are as they were).
     - covered

Findings of a new user's trial
------------------------------

itwin was tried as a new user would, on a fresh clone of commit 2ca7622 with an empty HOME, held to
two cores, and each fault below was shown in a fresh copy.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 109
     - ``kill -TERM`` on ``itwin characterise`` after 18 of 484 searches: itwin exited 143 with no
       message, while its pool worker and ngspice ran on and appended to the journal (18 to 23
       lines in 25 s) until they were stopped by their own ids. A scheduler stops a run this way at
       its time limit.
     - high
     - SIGTERM and SIGINT stop the pool, whose workers end every ngspice session of their jobs
       (each in its own process group). A session ended this way raises a stop, never a search
       error, so nothing is journalled or recorded as failed, and each journal is cut after its
       last whole line. The run exits with 128 plus the signal and names the searches each job kept
       and the command with ``--resume``. grow, verify, audit and paths share the pool. A worker
       whose main process is killed ends the same way, and one that ignores the stop is killed
       after a minute. SIGHUP is not handled: the journal stays whole, but the lock is left stale.
     - ``tests/test_stop.py`` (dfrtp_4 at tt_025C_1v80 on the fixture netlist with two sessions,
       stopped by SIGTERM once its worker session searches: every process of its tree ended, by
       process id, exit 143 with the message, every journal line parses; a pool of stand-in
       sessions stopped by SIGTERM and by SIGINT with a line cut off in its journal, a worker that
       ignores the stop, a killed main process).
     - covered
   * - 110
     - ``--resume`` after one CLK capacitor of the extracted netlist was made ten times larger: every
       journalled search was reused, the CLK capacitance included, because the deck hash covers the
       netlist's path and not its contents.
     - high
     - The journal settings of every job, growth, verification and audit hold hashes of the deck,
       the netlist's contents, the kit's model section that the deck loads (the process section of
       ``sky130.lib.spice`` with every file it includes), the cell's own entry in the cells file,
       and with ``--study`` the plain kit netlist. A resume under any other value is refused with a
       message that names what changed. ``itwin paths`` keeps no journal.
     - ``tests/test_journal.py`` (a copy of the dfrtp_4 netlist with one CLK capacitor ten times
       larger is refused naming the netlist alone, a changed cells entry is refused naming the
       entry, the model digest follows a file two includes deep and fails on a missing include or
       section, and grow, verify and audit key their journals on the same inputs).
     - covered
   * - 111
     - Two identical ``characterise`` runs on one run folder, started 1 s apart, both ran with no
       lock or warning. The journal got every capacitance entry twice and both sessions wrote one
       ``session.log``.
     - high
     - Every command holds an exclusive fcntl lock on ``run.lock`` in each run folder it works in,
       with the holder's process id, host, start time and command in it. A second run stops at once
       and names the holder's process id. A lock file that no process holds was left by a killed
       run; it is reported and taken over only with ``--resume``, and without it the run stops and
       says so. The run folders of a growth's rounds are covered by the growth's own lock only.
     - ``tests/test_stop.py`` (a live holder stops a second ``characterise`` with and without
       ``--resume`` and is named by process id, a holder killed by SIGKILL leaves a lock that stops
       a run without ``--resume`` and is taken over with it, a garbled lock file, the stale locks
       of a killed main process).
     - covered
   * - 112
     - ``--resume`` of a stopped run lost no finished search but overwrote the stopped run's
       ``session.log`` (621 KB to 67 KB).
     - medium
     - A session never overwrites a log. An earlier ``session.log`` is kept as ``session.001.log``,
       ``session.002.log`` and so on, the higher number the later, in the job's own, worker,
       DC-start and plain session folders. The log is written out at every command.
     - ``tests/test_session.py`` (three sessions in one folder keep three logs in order, and the
       count goes on past a gap). ``tests/test_stop.py`` (the resumed real run keeps the stopped
       run's job and worker logs unchanged as ``session.001.log``).
     - covered
   * - 113
     - A run held to two cores with ``taskset`` wrote 8 cores in the library header.
     - low
     - The core count in results, libraries and reports, and the default of ``--jobs``, is the
       count the process may run on (``os.sched_getaffinity``), not the machine's.
     - ``tests/test_cli.py`` (with the affinity patched to two cores the run records two and the
       pool starts two workers by default).
     - covered
   * - 114
     - ``itwin liberty --cells sky130_fd_sc_hd__dfxtp_1`` and ``itwin liberty --corners
       nokit_025C_1v80`` exit 0 with no output. ``--cells`` is ignored, and an unknown corner is not
       reported, so a flow goes on with libraries that were never written.
     - medium
     - Every command checks its cells against ``cells.toml`` and its corners against the kit's
       Liberty files before it starts, and stops with a message that names the cell or corner and
       lists the known ones. ``itwin liberty --cells`` writes the named cells alone and merges the
       others as they stand, and stops on a named cell without a finished job or when no corner has
       one. A cell listed as not built stays out of the merged library unless it is named, and a
       cell whose job is not under the build folder keeps its library in the merged one. A trial
       ``itwin characterise --cells sky130_fd_sc_hd__dfbbn_1`` in a fresh build folder at commit
       3a51436 had written a merged library of dfbbn_1 alone, without dfrtp_4.
     - ``tests/test_cli.py`` (an unknown cell and the corner nokit_025C_1v80 stop every command, the
       named cells alone are written, a named cell without a finished job stops, a cell without a
       job here kept, a cell listed as not built left out unless named).
     - covered
   * - 115
     - ``itwin study --corners nokit_025C_1v80`` names a missing result file instead of the unknown
       corner.
     - low
     - The corners of ``itwin study`` and ``itwin audit`` are checked against the kit and the
       specification before any file is read. ``itwin study`` takes ``--cells``.
     - ``tests/test_cli.py`` (an unknown corner stops study, a kit corner outside the specification
       stops study and audit, a specification corner outside the kit stops the run, the study of a
       named cell alone).
     - covered
   * - 116
     - ``itwin jobs`` with no arguments lists dfbbn_1, sdfxtp_1 and edfxtp_1, which ``itwin
       characterise`` leaves out as not built, so a scheduler runs jobs that the default run would
       not.
     - medium
     - ``itwin jobs`` and ``itwin characterise`` take their jobs from one function, so a cell that
       ``signoff/pending`` lists as not built runs only when named. The note goes to standard error.
     - ``tests/test_cli.py`` (the jobs listed against the jobs characterise runs, for four
       selections, and the note on standard error).
     - covered
   * - 117
     - A garbled ``cells.toml``, a missing key, a non-numeric load, a garbled ``grids.toml``, and
       PDK_ROOT unset or pointing at an empty folder each give the right message at the end of a 19-
       to 38-line traceback. A value of the wrong type in ``cells.toml`` gives a bare ``TypeError``.
     - low
     - These errors end in one line that names the file, the entry and the fix, with exit status 1,
       and ``itwin --debug`` shows the traceback. ``cells.toml`` checks the type of every value and
       refuses an infinite load. Other errors keep their traceback. A ``ff`` group with a missing
       key still fails later, in the job.
     - ``tests/test_inputs.py`` (nine input cases, each with and without ``--debug``, every command
       on a garbled cell file and on an unset PDK_ROOT, other errors keep their traceback).
       ``tests/test_cells.py`` and ``tests/test_grow.py`` (garbled values).
     - covered
   * - 118
     - ``make test`` with an empty HOME writes ``~/.ngspice_history`` (554 KB after one job),
       ``~/.cache/matplotlib`` and ``~/.local/state/yosys``, and signoff's Yosys runs in ``.ci/run``
       write ``~/.local/state/yosys``.
     - medium
     - ngspice runs with its run folder as HOME, Yosys and OpenSTA with theirs as HOME and as the XDG
       folders, and matplotlib keeps its folder in ``build/matplotlib`` unless MPLCONFIGDIR is set.
       ``.ci/run`` sets XDG_STATE_HOME inside ``build/``.
     - ``tests/test_home.py`` (one ngspice session, one plot, one Yosys and one OpenSTA run with an
       empty HOME and empty XDG folders, which must stay empty). The whole suite with an empty HOME.
     - covered

Findings of the CI budget
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 119
     - ``.ci/run`` took 3717 s on two cores at the landing of commit f5dca5c, past the 60 minutes
       it may take. The rebuilt sample of dfrtp_4 at tt and ff took about 40 minutes of it, and the
       timed paths at three clock transitions of tt and ff and the ss study point about 16 minutes.
     - high
     - The rebuilt sample is dfrtp_4 at tt alone with two sessions (one pin and one corner, finding
       37). The timed paths run at three clock transitions on the rebuilt tt library and at the
       study point of the committed ff and ss libraries, and ``.ci/run`` prints the time at which
       each stage starts.
     - ``.ci/run`` on a fresh clone of commit 3a51436 held to two cores with an empty HOME, beside
       other runs on the other six: 3181 s (tests 723 s, sample 1331 s, timed paths 989 s with ff
       at three clock transitions). The same on commit b6c55d0, with ff at its study point: 2934 s
       (tests 807 s, sample 1393 s, timed paths 607 s), on commit a796a41: 2354 s (tests 599 s,
       sample 1141 s, timed paths 507 s), and on commit ab9099f, with dfbbn_1 written at tt and ff:
       2498 s (tests 565 s, sample 1079 s, off-grid sample 124 s, timed paths 684 s).
     - covered

Findings of the side-state review
---------------------------------

``itwin verify``, ``itwin grow`` and ``itwin audit`` measure a pin with side states (sdfxtp_1 D,
SCD and SCE, edfxtp_1 D and DE) in each of them, as ``itwin characterise`` does. A fresh review of
that plan, which saw only the requirements and the plan and ran nothing, gave rows 120 to 126.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 120
     - edfxtp_1 DE with Q stored at 0, or sdfxtp_1 SCE with D = 1 and SCD = 0: a priming edge
       placed too close to the far data edge leaves Q at the wrong level, and every value of that
       side state is wrong.
     - high
     - None in this change. Verify, grow and audit use the probe and priming edge of
       ``itwin characterise`` unchanged.
     - ``tests/test_sides.py`` (the stored values after the priming edge of each side state, and a
       priming edge that leaves the stored value unknown refused). The priming edge's distance from
       F has no test of its own.
     - partly covered
   * - 121
     - edfxtp_1 DE pairing B is judged by the still criterion, which has no t0, and its
       observation window must end before the next clock edge.
     - medium
     - None in this change. The still probe is the one of ``itwin characterise``.
     - ``tests/test_still.py`` (the still judge just past p x swing, and a late DE fall that
       departs from the rail).
     - covered
   * - 122
     - Read literally, "every level of the other inputs" would add D = SCD for SCE, where Q never
       moves in pairing A and every probe fails.
     - medium
     - The side states of every pin are listed in ``cells.toml``, and a select pin's list holds only
       the opposite levels.
     - ``tests/test_sides.py`` (the side states of every pin and their captured values).
     - covered
   * - 123
     - A maximum taken by size would keep a hold of -20 ps over -5 ps, and a bound of 5% of a
       negative value would collapse to 2 ps.
     - medium
     - The larger value is the signed one, and B takes 5% of the size.
     - ``tests/test_sides.py`` (larger per entry in both orders, negative values included),
       ``tests/test_verify.py`` (B of -50 ps is 2.5 ps).
     - covered
   * - 124
     - A side state that does not bind but whose sweep passes and fails more than once stops the
       verification of a correct written value.
     - low
     - None. A sweep that turns more than once breaks the monotone pass function that the
       bisection of the written value assumed as well, so it is reported as an error.
     - ``tests/test_verify.py`` (a sweep that passes and fails more than once is refused).
     - covered
   * - 125
     - Where the binding side state changes along an axis (SCE with D = 1 against D = 0), the
       table of maxima has a kink, and each midpoint insertion only halves the miss there.
     - low
     - The growth stops at 24 points per axis, and an arc that still misses is left out and listed
       with its error.
     - ``tests/test_grow.py`` (the limit by count). No side-state pin has been grown yet.
     - partly covered
   * - 126
     - An audit contour placement takes the largest searched edge of the side states, and the
       combined pair (that edge with the kit's other entry) is never run in each side state.
     - low
     - None yet. Each side state's own contour point passes there, so the combined pair passes in
       each side state where the pass function is monotone.
     - ``tests/test_audit.py`` (the combined pair result in both orders of the side states).
     - partly covered

Findings of a second cell
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 127
     - ``itwin verify``, ``itwin paths`` and ``itwin audit`` with ``--cells`` write each corner's
       report from that run's results alone, so a run that adds dfbbn_1 at tt would drop dfrtp_4's
       sections from ``reports/tt_025C_1v80/verify.md``, ``paths.md`` and ``findings.md``.
     - high
     - With ``--cells``, the report keeps every other written cell from its last results under the
       build folder, and stops with a message that names the cell when it has none.
     - ``tests/test_cli.py`` (a kept cell, a cell without a result, a garbled result, a cell listed
       as not built, and a run that names no cells).
     - covered
   * - 128
     - dfbbn_1 at tt_025C_1v80, a trial ``itwin paths --study-point`` at commit 961b571 on the
       library of the growth's first full pass (placed 11 x 12 grid, growth at commit 3a51436, its
       cell-centre checks still running): the least clock period is 0.89% and the hold-breaking skew
       2.87% below ngspice, and the constraint parts of the falling launched edge lie within 2B
       (-1.56 and +1.23 ps), but those of the rising edge miss 2B of 6 ps: the setup part by -7.59 ps
       (the library below ngspice, so optimistic) and the hold part by +8.57 ps.
     - high
     - The trial's library was not the written one: its looked-up setup and hold of the rising edge
       (-151.37 and 261.93 ps) lay about 4 ps beyond those of the library characterised on the
       final grid. The same path on that library at commit b5e6503 gives the same ngspice figures
       and rising-edge parts of -3.66 and +3.84 ps, within 2B. The rest is the shape of dfbbn_1's
       single-finger Q: one-flop searches at the 0.5 ns clock with the recorded Q rise at D give a
       setup of -143.64 ps and a hold of 253.56 ps, and a straight ramp of the same 20 to 80%
       transition gives -147.23 and 256.92 ps, within 0.3 ps of the library. OpenSTA's launch delay
       is about 4 ps short of ngspice because the delay table is interpolated between its rows at
       0.2823 and 0.6507 ns, where the delay curves. That shortens the whole path only.
     - The one-flop searches with the recorded and the straight-ramp D, run once and not kept as
       tests, and ``itwin paths`` at tt_025C_1v80 and ff_n40C_1v95 at commit d674fba on the written
       libraries (``reports/CORNER/paths.md``): every dfbbn_1 path within 10% and every constraint
       part within 2B, the largest differences 3.96 ps at tt and 2.77 ps at ff.
     - covered
   * - 129
     - The side-state change of ``itwin grow`` named the probe's first side state ``first`` inside the
       round loop, where ``first`` already held the first written table, so every cell-centre check
       would have stopped with a TypeError. No test ran a growth round, and the dfbbn_1 growth ran
       on the code before that change.
     - high
     - The side state has its own name.
     - ``tests/test_grow.py`` (a whole growth of dfrtp_4 at tt on the committed library with the
       searches stubbed to the written values: one round, no miss). With the old name the test
       fails with that TypeError.
     - covered

Findings of the side-state study point
--------------------------------------

The study point, its checks, the time per probe and the plain comparison of a pin with side states
probe every side state at once, and the study report gives each pin's window by equation 7 or 8 of
the methodology paper. A fresh review of the first plan for that work, which saw only the
requirements and the plan and ran nothing, gave rows 130 to 138. Rows 139 to 141 are cases found
while the dfbbn_1 libraries were landed, and rows 142 and 143 come from a trial study of edfxtp_1.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 130
     - sdfxtp_1 D pairing A, worked by hand with made-up values: SCD = 0 gives iS = 120 ps and
       iH = -10 ps, SCD = 1 gives iS = 90 ps and iH = 25 ps. The written table keeps 120 and 25 ps.
       A study run in each side state on its own independent values would report the least-sum
       pair of SCD = 1, (75, 30) ps, which fails by about 45 ps with SCD = 0. STA never knows the
       side state, because SCD toggles in functional mode.
     - high
     - A pin with side states is probed in every side state at once (``modes.EverySide``): a probe
       passes only where it passes in each, so each searched limit is the largest over the side
       states. The study starts from the written (larger) independent values, F is the farthest of
       the side states' own, and each side state's t0 is simulated there and judged on its own. The
       margin sweeps, the contour, its fit and the direct run at the least-sum pair run on that probe.
     - ``tests/test_every_side.py`` (the searched limit is the larger of two unequal side states in
       both orders, and the found skew passes in both); a trial ``itwin characterise --study`` of
       edfxtp_1 at tt_025C_1v80 on the kit's 3 x 3 grid.
     - partly covered
   * - 131
     - edfxtp_1 DE timed path with the capture D held at 1: after the first capture with DE = 1,
       D equals Q, so DE's pairing B hold cannot disturb Q and the ngspice search finds no failing
       period or skew.
     - high
     - None yet. Timed paths of pins with side states are not built, and ``spec:method:side_states``
       in ``signoff/pending`` says so.
     - Not covered.
     - not covered yet
   * - 132
     - sdfxtp_1 SCD hold at an ss grid point: the side state D = 0 has no permissive move and
       needs 42 ps from any start, D = 1 has a written value of 38 ps and a DC-start value of 20 ps.
       A band from 20 to 42 ps would call a kit entry of 30 ps history-dependent, while it is
       optimistic by 12 ps.
     - high
     - The DC-start searches of a pin with side states are not built. Where a relaxation check of
       such a pin moves toward the permissive side, ``itwin study`` fails and names the pin, so no
       band is reported. The planned fix is the DC-start probe in every side state at once.
     - ``tests/test_study.py`` (a permissive move without a DC-start search fails the study).
     - partly covered
   * - 133
     - sdfxtp_1 D timed path: the side state most restrictive for the least period (SCD = 0) is not
       the one most restrictive for the hold-breaking skew (SCD = 1), so a path compared in one side
       state misses the 2B check of the other figure with no fault present.
     - medium
     - None yet; timed paths of pins with side states are not built. The side state is to be chosen
       for each figure and launched edge on its own.
     - Not covered.
     - not covered yet
   * - 134
     - Side-state tables that cross between grid points: the written table keeps the larger of each
       entry, so OpenSTA's interpolation between two entries from different side states lies above
       both side states' own values (by 10 ps in a made-up case), more than 2B.
     - medium
     - None yet; timed paths of pins with side states are not built. The constraint part is to be
       compared with the larger of each side state's own table interpolated at the path's slews.
     - Not covered.
     - not covered yet
   * - 135
     - The captured level of a select pin's side state is not that of the pairing table: sdfxtp_1
       SCE with D = 1 and SCD = 0 captures 0 in pairing A; edfxtp_1 DE with D = 0 and Q primed to 1
       captures 0 in pairing A.
     - medium
     - Each side state's stored, captured and released values and its criterion come from the
       kit's next-state function with the side state's levels and priming (``Cell.capture``), never
       from the pairing table alone.
     - ``tests/test_sides.py`` (the captures of every side state of sdfxtp_1 and edfxtp_1 in both
       pairings).
     - covered
   * - 136
     - Running the whole study once in each side state would double its cost, about 7,200 more
       probes over the four pins with two side states at three corners.
     - medium
     - The combined probe runs the side state that failed last first, so a failing probe mostly
       costs one run and a passing one a run per side state. The time per probe and the probes per
       value of the trial stand in the closing note of the run that measured them.
     - ``tests/test_every_side.py`` (a failing probe after the first costs one run).
     - covered
   * - 137
     - No test of the still dependent judge (finding 28), and none of the still judge on top of a
       restrained edge's departure.
     - low
     - A still probe against a reference taken with the restrained edge in place is allowed p x
       swing on top of that reference's departure; against t0 at F the band stays absolute.
     - ``tests/test_every_side.py`` (just inside and just past the band, absolute and on top of a
       departure; a dependent setup that stays put when the restrained hold moves by 0.1 ps, and
       follows it by about 0.1 ps when judged against the bare band).
     - covered
   * - 138
     - edfxtp_1 DE is given equation 7 without a reason, while it is a select pin like SCE.
     - low
     - ``cells.toml`` gives the reason (DE is on the functional path, and the paper gives equation 8
       to scan inputs), and the study report names the equation of each pin.
     - ``tests/test_study.py`` (the window of each equation on sweeps with unequal least steps) and
       ``tests/test_cells.py`` (a garbled window entry fails).
     - covered
   * - 139
     - ngspice prints "alter: too many args" on stderr for an alter it refuses and goes on with the
       source unchanged, which the session did not take as trouble, so a probe would simulate a flat
       input and fail later as "no transition" (seen in a replay of a recorded waveform).
     - medium
     - "too many" and "too few" are trouble, which stops the session.
     - ``tests/test_session.py`` (both messages are trouble, a plain command is not).
     - covered
   * - 140
     - ``itwin verify`` writes the between-grid-points section of a cell from its growth result
       under the build folder. With dfrtp_4's growth result gone, a new verify report would drop
       that section of a committed report.
     - medium
     - A cell without a growth result keeps its section from the earlier report, marked as kept.
     - ``tests/test_verify.py`` (a kept section, a cell with none, a section kept twice).
     - covered
   * - 141
     - A pending row that holds a cell out at one corner only was read as no row at all, so a cell
       written at tt and ff but not at ss stopped every command at ss.
     - medium
     - A row ``itwin:liberty:CELL/CORNER/present`` holds the cell out at that corner, a row with
       ``*`` at every corner, and a garbled row stops the run.
     - ``tests/test_cli.py`` (a row of one corner, a row of every corner, three garbled rows).
     - covered
   * - 142
     - A trial ``itwin characterise --study`` of edfxtp_1 at tt_025C_1v80 on the kit's 3 x 3 grid at
       commit c64a4f9: the relaxation check of DE's dependent hold in pairing B, a still arc, stopped
       because its reference probe, with the setup edge at its own still limit and the hold edge at
       twice the relaxed distance, departed from the rail by just more than p x swing and so failed.
     - medium
     - A reference taken with a restrained edge in place gives its departure up to half the swing,
       on top of which the searched edge is allowed p x swing; past half the swing the stored value
       has flipped and the reference fails.
     - ``tests/test_every_side.py`` (a restrained edge just past its limit gives a reference, one
       that flips the value fails, and a plain reference just past the band fails).
     - covered
   * - 143
     - The same trial: the study point ran for both pins and pairings through the combined probe and
       the report was written, but its relaxation checks moved values toward the restrictive side by
       up to 0.29 ps (DE independent setup, both pairings, at the study point, the slowest data
       transition and the largest grid point) and 1.7 to 4.8 ps (dependent setups of D and DE), the
       convergence check of DE's dependent setup in pairing B moved 3.48 ps, DE's pairing A contour
       fit did not converge, and the plain netlist did not settle in D pairing B and DE pairing A.
       So edfxtp_1's written setups are not the most restrictive over every relaxed distance.
     - high
     - None yet. edfxtp_1 stays listed as not built; the cause is not looked into.
     - The trial run only.
     - not covered yet

Findings of the plan for t0 that does not settle
------------------------------------------------

A first plan for review row 92 took, at a grid point whose edge-start t0 does not settle, the larger
of the edge-start value at F and the DC-start value. A fresh review, which saw only the requirements
and that plan and ran nothing, gave rows 144 to 149. The plan is not built; the next plan must
answer them before any code.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 144
     - The move per doubling cannot see a leak of microseconds: a single decay of 7.17 ps with a time
       constant of 0.9 us moves t0 by 0.049 ps from 6.25 to 12.5 ns, so such a point passes R at the
       first doubling, and a table that takes both starts only where the relaxation fails mixes
       starts between neighbouring points. dfbbn_1's DC-start hold at tt already lies up to 0.39 ps
       above the written one at points that settled.
     - high
     - None yet. To be considered: one rule over the whole pin wherever its DC-start session is
       opened, with relaxation judged against the DC-start t0 rather than by the move per doubling.
     - Not covered.
     - not covered yet
   * - 145
     - R and F are undefined where every doubling fails the 0.05 ps test, and the edge-start t0
       falls by 5.31 ps between 6.25 ns and 6.4 us, so the target (1 + p) t0 moves by up to 5.8 ps
       with the choice of F.
     - high
     - None yet. To be considered: a stated F for such a pin, written per entry and used by verify,
       grow and audit alike.
     - Not covered.
     - not covered yet
   * - 146
     - Judged against t0 at F from the edge start, a search accepts a delay about 7 ps above
       (1 + p) times the relaxed DC-start t0, which can be optimistic by more than B at a 5 ns clock.
     - high
     - None yet. To be considered: both starts judged against the DC-start t0.
     - Not covered.
     - not covered yet
   * - 147
     - The larger of the two end values is not shown to be the most restrictive over every distance,
       because the reference and the pushed delay can relax at different rates.
     - medium
     - None yet. To be considered: searches at two intermediate distances, and a point that fails by
       name where the values are not monotonic within 0.15 ps.
     - Not covered.
     - not covered yet
   * - 148
     - Off the grid, itwin verify, itwin grow and itwin audit have no stored state of their own to
       set a DC-start session from, and cannot tell such a point without its own relaxation ladder.
       A failed DC-start search (an operating point in the wrong state, no bracket) has no stated
       outcome.
     - medium
     - None yet. To be considered: a reference probe and a DC-start session for every such point,
       and a failed point left out by name, never given the edge-start value.
     - Not covered.
     - not covered yet
   * - 149
     - The case point is dfbbn_1's study point at ss, and the plan does not say which start its
       dependent modes and margin sweeps use. Its cost leaves out the DC-start t0 ladder, the
       relaxation check and the second start of every verify sweep and cell centre, about 40 probes
       per point and pairing, or about 2 h per pairing on a 7 x 7 grid at ss.
     - medium
     - None yet.
     - Not covered.
     - not covered yet

Findings of the plan for the timed paths of pins with side states
-----------------------------------------------------------------

A first plan ran the register-to-register path of each pin once in each of its side states, with
the side levels held in both flops, the priming as in characterisation, OpenSTA with the first
side state's levels set by case analysis, and the most restrictive side state compared for each
figure and edge. A fresh review, which saw only the requirements and that plan and ran nothing,
gave rows 150 to 155. The plan is not built, and ``spec:method:side_states`` stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 150
     - Side levels held in the launch flop break the launch: edfxtp_1 DE with D = 1 driven on DE
       can never launch a falling Q, and sdfxtp_1 SCE with D = 1 and SCD = 0 launches the inverse.
     - high
     - None yet. To be considered: a launch flop wired as a plain flop (edfxtp_1 with DE = 1,
       sdfxtp_1 with SCE = 0) and side inputs on the capture flop alone.
     - Not covered.
     - not covered yet
   * - 151
     - edfxtp_1 DE falling with D = 1: at the launch edge the capture flop still sees DE = 1 and
       loads D, so Q equals D before the capture edge and DE's fall cannot be observed; every period
       passes. The stored value must follow the next-state function edge by edge, not the side
       levels alone.
     - high
     - None yet. To be considered: the capture flop's D switched opposite to the value it loaded at
       the launch edge, and a test that every pin, side state, edge and figure has a failing probe.
     - Not covered.
     - not covered yet
   * - 152
     - edfxtp_1 DE rising, hold: the priming edge needs DE = 1 while the launch Q falls one
       clock-to-Q after that edge, so near the breaking skew the capture flop is never primed and
       the result depends on its initial state.
     - high
     - None yet. To be considered: earlier capture edges a full period from any launch change, and
       a check of the stored value before the launch that makes a wrong one an error.
     - Not covered.
     - not covered yet
   * - 153
     - A still probe in a deck with several capture edges has no stated end to its window, and a
       side state without prime levels (sdfxtp_1) can turn a switching hold into a still one.
     - medium
     - None yet. To be considered: the window ends before the next capture edge, and every side
       state primes the capture flop so that each path test is the same kind as its characterised arc.
     - Not covered.
     - not covered yet
   * - 154
     - The growth's cell-centre check does not bound the crossing error of side-state tables at the
       path's operating point (5.4 ps at a crossing against 3.0 ps at the centre in a made-up linear
       case), and case analysis can hide a conditioned check or time another side state's arc.
     - medium
     - None yet. To be considered: the constraint searched in every side state at the path's
       operating point, tables without conditions, the capture flop's side pins on ports of their own,
       and a check that each OpenSTA report ends at the constrained pin.
     - Not covered.
     - not covered yet
   * - 155
     - A side state whose path search fails would leave the most restrictive figure to the others,
       the 2B check should choose its side state by the constraint part and not the whole figure,
       and the cost (about 9 path runs of 80 probes per clock transition and corner) is not priced
       into CI.
     - medium
     - None yet. To be considered: an error in any side state is an error of the figure, listed by
       name; the side state chosen by the constraint part for the 2B check; fewer side states at the
       other clock transitions.
     - Not covered.
     - not covered yet

Findings of the contour fit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 156
     - The contour fit of dfbbn_1's pairing A at tt and ff and of edfxtp_1's DE pairing A at tt (trial)
       stopped with "the contour fit did not converge": near a flat least the hyperbola's five
       parameters trade off against each other, and the solver's default of 500 evaluations ran out
       on the 9 points nearest the least, whose sums lie within 2 ps.
     - medium
     - Each fit may take 5000 evaluations, a count and not a time. On the journalled contour points
       of those runs every fit then converges, with least sums 0.09 ps (tt), 0.18 ps (ff) and 0.01 ps
       (edfxtp_1) below the least measured sum. A fit that converged within 500 evaluations is
       unchanged. The committed dfbbn_1 study keeps its failure until it is run again.
     - ``tests/test_contour.py`` (dfbbn_1's tt points from its journal: the fit converges within
       0.3 ps of the least measured sum, and stops with 500 evaluations).
     - partly covered

Findings on the phase of the data's previous edge
-------------------------------------------------

Row 157 is the fault itself. Rows 158 to 169 come from one fresh review of the plan of its repair
that saw only the requirement and the plan, each checked afterwards against the code and against
single-point runs at commit 13e59f3.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 28 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 157
     - dfrtp_4's pairing A hold at ss (0.02809, 4.641) ns was 13.9 ps optimistic when the data's
       previous edge came before the opposite clock edge, because every search placed it after.
     - high
     - Each hold is searched in both phases and the larger written; verify sweeps both.
     - ``tests/test_phase.py``, with the direct run of ``tests/cases/phase/dfrtp_4_ss_hold_fall.toml``
     - covered
   * - 158
     - A setup edge at Fc could start before the priming edge has settled, so the closed phase would
       be partly open.
     - high
     - None needed: the window's reach covers Fc, so the setup ramp starts at least a clock ramp after
       the priming edge has settled, and a skew beyond the reach is refused.
     - ``tests/test_phase.py`` (the farthest setup edge of a closed window)
     - covered
   * - 159
     - The setup is searched in one phase only, while the data's old level may have been set by an
       edge that came while the latch was closed.
     - high
     - Not built. A probe with one more clock cycle before the priming edge, in both phases, moved no
       setup by more than 0.08 ps at four points in both pairings. Listed as
       ``spec:method:setup_previous_edge``.
     - Single-point runs only (guide, Method).
     - not covered yet
   * - 160
     - The closed phase is probed at one opposite-edge distance, F, which may not be the worst.
     - medium
     - None yet. Nearer edges raise the closed hold by at most 1.3 ps where the data ramp allows them,
       and by 14 ps at a 0.5 ns clock low phase at ss, which is left to the minimum pulse width arc.
     - Single-point runs only (guide, Method); ``spec:arc:...dfrtp_4/CLK/min_pulse_width``.
     - not covered yet
   * - 161
     - The bench row uses itwin's own closed placement, so it checks the tool against itself.
     - medium
     - None. The issue's own timing (data edge 1.7 ns after the priming edge, clock falling midway)
       gave -1310.9 ps, within 0.2 ps of the closed search's -1311.1 ps.
     - ``tests/cases/phase/dfrtp_4_ss_hold_fall.toml``
     - partly covered
   * - 162
     - A phase whose sweep passes throughout could be taken as an error, or could hide a crossing
       above the sweep.
     - medium
     - A sweep that passes throughout lies below the written value and does not bind; a sweep that
       fails throughout, or no crossing in any phase, is an error.
     - ``tests/test_phase.py`` (both orders of the two phases), ``tests/test_verify.py``
     - covered
   * - 163
     - The dependent modes, margin sweeps, contour and relaxation checks of the study point run in the
       open phase, while a closed-phase hold may be the written one.
     - medium
     - None yet. The study report says that its searches run in the open phase.
     - Not covered.
     - not covered yet
   * - 164
     - A failed closed-phase search fails its hold table, so a row that holds now could be lost.
     - medium
     - Every written arc of the earlier libraries must be written again; the runs of this change are
       compared arc by arc before the libraries are committed.
     - The characterisation runs of this change.
     - covered
   * - 165
     - The closed phase could be left out for pins with side states.
     - medium
     - The job and verify run the closed phase in every side state, and the written value is the
       largest over states and phases.
     - ``tests/test_sides.py``, ``tests/test_phase.py``
     - partly covered
   * - 166
     - A strict expected failure of the bench row would fail CI once the libraries are written again.
     - low
     - The row's miss is removed in the change that writes the libraries again.
     - ``tests/test_phase.py``
     - covered
   * - 167
     - Fc could be read with 20-80% slews instead of full ramps.
     - low
     - Fc is computed from the full ramps of the window, and the guide says so.
     - ``tests/test_phase.py`` (Fc by hand)
     - covered
   * - 168
     - "Active level" reads ambiguously for the falling-edge dfbbn_1.
     - low
     - The guide speaks of the level that follows the priming edge.
     - ``tests/test_phase.py`` (falling capture)
     - covered
   * - 169
     - Each phase must be judged against its own t0.
     - low
     - Each phase simulates its own t0: 652.66 ps open and 653.56 ps closed at the ss point of row 157.
     - ``tests/test_phase.py``
     - covered
