Design review
=============

This table keeps each finding of the "Design review of the first plan", with the failing case, its
severity, the fix and the test or run that covers it. The current issue builds dfrtp_4 only, with
independent and dependent searches by bisection, Liberty and signoff. A finding on a part that is not
built yet names that part and stands as not covered yet. A row is covered when every test or run it
names exists in the project, and partly covered when some of them do.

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
     - The still arcs are not built (scan flip-flop, enable flip-flop, clock gate). The per-arc part
       is tested by ``tests/test_liberty.py`` (an arc with an error is left out and named, and the
       cell's other arcs are written).
     - not covered yet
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
     - The margin sweeps and the least sum are not built. A fit test on a synthetic contour with a
       known slope -1 point will cover it.
     - not covered yet
   * - 7
     - One job per cell and corner cannot be split, and the ss job with its slow ramps and the margin
       search runs longer than the 60-minute CI limit.
     - high
     - Budgets are counted in probes. Only the study point runs the margin search. CI
       characterises dfrtp_4 at tt and ff through the Liberty path only, in two jobs. ss is judged
       in CI by signoff and an unseen-skew sample. The step is set per point and checked by halving.
       Each closing note states the CI time and core count.
     - ``.ci/run`` (the two sample jobs, with its time and core count for the closing note). The
       step check in ``reports/CORNER/study.md``, whose computation ``tests/test_modes.py`` tests on
       a synthetic probe and whose 0.05 ps limit ``tests/test_study.py`` tests both ways. The
       unseen-skew sample is not built.
     - partly covered
   * - 8
     - The kit's own tt setup fall table of D curves enough that linear interpolation between its 3
       points misses by about 22 ps at a 1.0 ns data slew, so a 3x3 grid cannot meet 3 ps between
       points.
     - high
     - The grid grows by midpoint insertion where the off-grid check misses, at most three times,
       keeping the kit's points.
     - The off-grid check and grid growth are not built. The off-grid check in every corner's
       verification report will cover it.
     - not covered yet
   * - 9
     - Written to Liberty, least-sum pairs would miss the kit's tables by over 100% at slow data
       slews and fail hold checks whose setup edge arrived early, because a pulse narrower than the
       data ramp never reaches the rail.
     - high
     - The Liberty holds the independent setup and hold. Dependent, margin and contour results go
       to the study and findings reports and to ``pairs.csv``.
     - The signoff goal ``kit_median_error_tt_025C_1v80_constraints_pct`` in every ``.ci/run``. The
       independent and dependent values in ``reports/CORNER/study.md``. The margin sweeps, contour
       and ``pairs.csv`` are not built.
     - partly covered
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
       ``reports/CORNER/study.md``. The findings reports are not built (the audit).
     - partly covered
   * - 12
     - Placing each kit entry on the contour at its partner's value flags both entries of a pair
       whose sum is below what the data ramp allows, whatever the entry's own accuracy.
     - high
     - Each shipped entry is flagged against its own independent value. The shipped pair is judged
       once more, as a pair, and reported apart from the entry flags.
     - The audit is not built. Audit tests with an entry just past each threshold in both
       directions and the findings reports will cover it.
     - not covered yet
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
     - The CI off-grid and timed-path samples are not built.
     - not covered yet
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
Each finding was then checked against the code.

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
     - Once the relaxed-skew search doubles, its larger skew lies outside a window sized for the
       smaller one, so no doubling could succeed (ss, (0.01 ns, 0.01 ns), pairing B).
     - high
     - None needed: each relaxed-skew probe sizes its own window from its own skew, and the searches
       then use the window of the kept skew.
     - ``tests/test_modes.py`` (a settling tail that needs two doublings; a tail just inside and
       just past the doubling limit).
     - covered
   * - 18
     - The step is 4.2 to 5 ps at every point and the window grows with the ramps, so probes at the
       ss corner's largest point take several seconds each and the budget's figures do not hold.
     - high
     - The windows were shortened (reach 1.1 (Tc + Td + 0.3 ns), settle 1.5 ns + Tc / 2, relaxed
       skew from half the ramps). The step stays at 2.5 ps or less, because the step check at the
       study point is the only evidence for it (row 21). Budgets are reported as measured.
     - The measured budget in ``reports/CORNER/study.md`` (probes per search, time per probe at the
       largest grid point, job wall time) and the CI time in the closing note.
     - covered
   * - 19
     - A failed arc drops one table. STA then checks no hold for that data edge, and the library
       still passes signoff's liberty check.
     - high
     - The architecture writes the cell's other arcs. A left-out arc must stand in
       ``signoff/pending`` under ``spec:arc:CELL/PIN/TIMING_TYPE/KIND/CORNER``, or ``itwin
       characterise`` and ``itwin liberty`` stop, and a row whose arc is written again stops them
       too. The error, grid point and pairing are kept in the result file, and no release is made
       while the list holds a row. A failed relaxed skew or reference delay drops both arcs of its
       pairing.
     - ``tests/test_cli.py`` (an unlisted left-out arc stops the run, a listed one is left out and
       the rest written, a stale row stops the run). ``tests/test_liberty.py`` (an arc with an error
       is left out and named).
     - covered
   * - 20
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
   * - 21
     - The step check covers only the setup crossing at the study point. It says nothing of the hold
       searches, whose boundary is often a lost value rather than a pushout, of the fastest-slew
       point, or of the delay probes, and a failed check does not stop the job.
     - medium
     - The step check now searches both the setup and the hold again to 0.01 ps, from a bracket
       around the found values, with the step and with half of it, each against the reference
       delay of its own step, simulated once at half the step. A failed or missing check makes ``itwin study`` fail after it writes the
       report. With a 5 ps step the hold of pairing A at the tt study point moved by 0.05 ps, the
       limit, in a probe run while building, so the constraint step is capped at 2.5 ps. The delay
       probes are judged by signoff's arcs check. The fastest-slew point has no step check.
     - ``tests/test_modes.py`` (boundaries that move with the step, the larger move in both
       orders, a limit just above and just below). The step check rows of
       ``reports/CORNER/study.md``. The fastest-slew point is a listed miss in the closing note of
       this issue.
     - partly covered
   * - 22
     - A failed study or audit search could remove arcs whose own searches passed.
     - medium
     - None needed: only the relaxed skew, reference delay and independent searches decide what is
       written. A study search that fails is kept as an error in the study entry only.
     - the study entries of ``build/runs/CORNER/CELL/result.json`` and ``reports/CORNER/study.md``
     - covered
   * - 23
     - The model cards' messages name instances of one circuit, so the plain netlist's probes at ss
       and ff would print lines never recorded.
     - low
     - None needed: the plain netlist runs in its own ngspice session, which records its own lines
       at its first analysis. Only lines of the two model-check forms are accepted there.
     - the plain netlist values in ``reports/ss_100C_1v60/study.md`` and
       ``reports/ff_n40C_1v95/study.md``
     - covered
   * - 24
     - ``--resume`` keeps a job whose result holds a failed arc, so the arc stays out after its cause
       is fixed.
     - low
     - ``--resume`` keeps only jobs whose every arc is ``ok``.
     - ``tests/test_cli.py`` (a job with a failed arc is run again, a complete one is kept, a
       missing one is run)
     - covered
   * - 25
     - At ss_100C_1v60 the cold bracket's failing hold guess, -(Tc + Td + 0.3 ns) with the setup
       edge at R, puts the hold ramp several ns before the setup ramp, so the pin swings outside
       the rails. On the plain kit netlist at the study point the setup search then stopped on
       ngspice "timestep too small", and the plain comparison of both pairings is missing. The same
       corner's step check moved the hold by up to 0.125 ps with a 2.5 ps step.
     - medium
     - Not fixed in this issue. A failing guess no lower than -R keeps s + h at or above zero, and a
       finer step or tighter tolerances at the slow corner would be judged by the step check. Both
       stand in ``signoff/pending`` with their measured values, and ``itwin study`` fails on them.
     - ``reports/ss_100C_1v60/study.md`` (the run of ``itwin characterise --study`` at commit
       522ec03)
     - not covered yet
