Design review
=============

Two reviews of the plan came before it was built. The first hunted three kinds of failure (ordinary operation, limits and errors, budgets) with short runs on plain netlists and led to findings DR-1 to DR-11. The second review read the plan and the specification without simulating and raised four cases (R2-1 to R2-4). Each finding is listed below with its failing case, severity, the fix in the design and the test or run that covers it. "Not built yet" names the part that will owe the test, and such parts stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 26 40

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1 process from the header
     - Every header says ``nom_process : 1.0`` while signoff simulates process ``ss``, so an equality check stops every run and 1.0 selects no model section.
     - high
     - The process comes from ``default_operating_conditions`` and the library name; voltage and temperature are compared as numbers.
     - ``KitHeader.TtHeaderStopsTheSsCorner``, ``KitHeader.CheckCornerLimits``, ``KitHeader.MissingAttributeNamesFileAndAttribute``, ``KitHeader.GarbledValuesNameFileLineAndAttribute``, ``KitHeader.NokitAndUnknownLibraryStop``. The heldout bench calls the same check with signoff's corner.
   * - DR-2 axes shorter than ordinary nets
     - With the load axis ending at a 1.5 ns output slew, weak cells fall off their tables on short nets.
     - high
     - Slew axis to ``default_max_transition``, load axis to our own 5 ns output transition, trees limited to the smallest load end of their driver cells.
     - ``TableLookup.EdgesAreInsideAndJustPastIsAnError``, ``Characterise.LoadSearchFindsTheTransitionLimit``, ``TreeGenerator.TotalLoadStaysWithinTheLimit``, ``TreeGenerator.LimitBelowTheSmallestTreeFailsByCount``, ``TreesCommand.LoadLimitFailureNamesTheLimitingCell``. The report of a design violation past 5 ns on a net is not built yet (it belongs to the SDF writer, ``todo:sdf``).
   * - DR-3 non-unate senses merged
     - hd xor2_1 A to X falling differs by a factor of 2.6 between B = 0 and B = 1.
     - high
     - Tables, Rs, DNL and DLD keyed by (arc, sense, edge); the reference deck holds the table's side state.
     - The keying is built (``TableNames.EdgeSenseAndArcKey``, ``ReferenceDeck.SideInputsFollowWhen``). The xor2_1 and mux2_1 tables of both senses against ngspice are not built yet (``todo:cell`` rows).
   * - DR-4 D2M wire delay
     - On a 1500 um met1 tree D2M is 16 to 34% short of ngspice where Elmore is within 5%.
     - medium
     - Sink delay and slew from each sink's two-pole response driven by a saturated ramp.
     - Not built yet (``todo:sink_delay``). The reference deck already measures every sink's delay and slew, and ``ReferenceRun.OpenWireMatchesElmore`` holds the deck's sink delay against the Elmore hand calculation.
   * - DR-5 netlist characterised against netlist simulated
     - Without ``parasitics = "c"`` signoff simulates the plain netlist while the tables come from the extracted one.
     - high
     - ``parasitics = "c"`` in the locked limits; every table records the sha256 of the subcircuit it came from, and the bench stops on any other.
     - ``Netlist.OnlyTheCharacterisedNetlistIsAccepted``.
   * - DR-6 Kahng-Muddu blend read as held
     - The reading that holds the blend between Cx and Ctotal is 10% high on xor2_1 over 300 um of li1, and Table 1 rows lie below its lowest value.
     - high
     - Factor 5 as the OCR shows, numerator N fitted on the fitting trees only; the unblended and iterated forms added; values never clamped.
     - ``Table1.AlgorithmColumnShieldingRatio`` (six rows with Ctotal - Cramp over 5 fF, ratios 4.605 to 4.831), ``Table1.EmpiricalModelColumn``, ``Ceff.BlendLimits``, and the fitting-set report in ``doc/reports/fit.md``.
   * - DR-7 drive resistance at Ctotal
     - Rs from t50 and t90 is 1.9 kohm on buf_8 falling where the delay slope implies 4.1 kohm.
     - medium
     - Kept as the thesis defines it for the thesis forms; the iterated form takes Rs at the current Ceff.
     - ``Drive.IdealRcStepHandCalculation`` (with the planted ``ln2_in_rs`` fault), ``Drive.IdealRcFromTablesOffTheGrid``; Rs at Ctotal and at Ceff are printed in the fitting-set report.
   * - DR-8 interpolation in log axes
     - Log interpolation is off by 4 to 11% and has no value at load 0.
     - medium
     - Linear interpolation between log-spaced points.
     - ``TableLookup.BilinearOffTheGridInBothAxes``, ``TableLookup.GridPointsExactly``, ``Characterise.CommittedTableMatchesADirectRunOffTheGrid``.
   * - DR-9 model loading and CI time
     - ``.lib sky130.lib.spice ss`` loads in 7 to 9 s, so only about 40 points fit in CI.
     - high
     - The section's files included one by one, one ngspice process a point, faults caught by unit tests.
     - ``Spice.HeaderExpandsTheProcessSection``; ``tools/run_tests`` prints each step's time and the bench prints its point count.
   * - DR-10 a dropped arc has no place on the pending list
     - A dropped arc's row either names an accuracy bound or has nothing failing under it.
     - high
     - Locked rows bound aggregates over the supported set; a dropped arc stands under ``ceff:CELL/ARC/SENSE/EDGE`` with its error, and the bench keeps printing its worst ratio under its own name.
     - ``Figures.UnsupportedArcsAreReportedUnderTheirOwnNames``, ``Figures.NoSupportedPointPrintsNoRatio``. The refusal by the SDF writer is not built yet (``todo:sdf``).
   * - DR-11 a net with no resistance
     - Two sinks on the driver pin give C2 = 0/0 and NaN poles.
     - medium
     - A lumped root, or R C2 below 1e-6 of Rs Ctotal, gives Ceff = Ctotal for every estimator; poles in the cancellation-free form.
     - ``PiModel.SinksOnTheDriverPinStayLumped``, ``PiModel.MilliohmWiresStayFinite``, ``Ceff.UnshieldedNetsGiveTotal``, ``Ceff.MilliohmTreeGivesTotal``.

Second review
-------------

The second review read the plan and the specification without simulating. Each case was then worked here with the shortest computation that shows it. The numbers below come from a 2000-segment ladder solved with NumPy and a time-stepped pi, both run while this review was written, and from the fitting-set points of ``numpisheet simulate --set fit``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 20 38

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Status
   * - R2-1 unstable two-pole sink response
     - A tap at 60% of a uniform open line has transfer moments 1, -0.42, 0.1694, -0.0686 (in units of RC). A two-pole, one-zero fit gives 1 + 0.3664 s - 0.01551 s^2, with a pole at +26.1/RC, and the all-pole fit has a negative s^2 term for every tap before 55% of the line. The case holds.
     - high
     - Both poles come from the first four moments of the root admittance, which are stable for an RC tree, and only the residues are fitted to each sink's moments. The sink delay ratio gets a bound.
     - Not built yet (``todo:sink_delay``).
   * - R2-2 driver slew at the 50%-matched Ceff
     - A step through Rs into the open-wire pi (C/6, 0.48 Rs, 5C/6) crosses 20%, 50% and 80% at 0.051, 0.512 and 1.750 Rs C, a 20-80 time of 1.70 Rs C, while a lumped Ceff of 0.739 C gives 1.02 Rs C, 40% short. On the fitting set (points of ``numpisheet simulate --set fit`` at commit 9c5b1d24a287) the table slew at the iterated Ceff lies between -39.8% and -0.5% of the ngspice driver-pin slew, with a median of -7.0%, and 203 of 320 points are more than 5% off. The case holds.
     - high
     - The driver slew comes from the 20% and 80% crossings of the solved Thevenin-and-pi response, and the bench bounds it against the ngspice slew that the reference deck already measures.
     - Still open and listed (``todo:driver_slew``). The reference deck measures the driver-pin slew at every point.
   * - R2-3 non-unate arcs in SDF and specify
     - One rise and one fall IOPATH value cannot hold both senses of xor2_1 A to X, which differ by a factor of 2.6.
     - high
     - Separate IOPATH entries for ``(posedge A)`` and ``(negedge A)``, state-dependent specify paths, and an xor2_1 path checked against ngspice in both senses.
     - Not built yet (``todo:sdf``, ``todo:specify``).
   * - R2-4 the 10% timed-path gate has no bench
     - No bench, row or CI step writes the SDF, reads it in OpenSTA or simulates a whole path, so a swapped edge in the SDF writer would pass.
     - high
     - A ``paths`` bench compares OpenSTA's SDF path delays with ngspice on both libraries' netlists, under a project ``[[spec]]`` row of at most 10%, with its time in the CI table.
     - Not built yet (``todo:paths``).

Iterated source rule
--------------------

The iterated estimator now fits its Thevenin source to the transition table at the current Ceff. One capacitor C behind a ramp TR through Rs has a 20-80 slew of tau f(x), with tau = Rs C and x = TR / tau, and a relative load slope (C / slew) d slew / dC of g(x) = 1 - x f'(x) / f(x). The table's slew and relative slope at (slew, C) give x, then tau, then Rs and TR (``thevenin_source``). The cases below were worked with a scratch program linked against the core objects and, for the sources of IS-1, with a separate Python script that reads the CSV tables and refits the source on its own. The points and tables are the fitting points of the study and ``data/char/ss_n40C_1v44``. No unseen tree was read.

.. list-table::
   :header-rows: 1
   :widths: 6 26 42 26

   * - Case
     - What was run
     - Result
     - Verdict
   * - IS-1 the slope map
     - g(x) on 6001 log-spaced x from 0.001 to 1000. Sources at a near-step and a slow-ramp point of the hd buf_8 tables, from ``thevenin_source`` and from the script. Toy rows with relative slopes of 1e-3, 1e-6 and 1e-9.
     - g is exactly 1 up to x = 0.4642 (the root of 0.8 x - 1 + exp(-x) = 0, where the ramp ends at the 20% crossing) and falls strictly from there to x = 113 (g = 2e-11). Past that the difference is noise of 3e-12. g(1) = 0.870, g(4) = 0.205, g(10) = 0.0268, g(20) = 0.0028. At the grid points the tables give 0.126 to 0.993 (hd rise), 0.048 to 0.980 (hd fall), 0.223 to 0.989 (hdll rise) and 0.070 to 0.955 (hdll fall), so no point takes the step. hd rise at 10.001 ps and 1300 fF: g = 0.99277, x = 0.5009, Rs = 2742.275 ohm, TR = 1785.65 ps. hd fall at 5000 ps and 2 fF: g = 0.01994, x = 11.22, Rs = 8119.60 ohm, TR = 182.26 ps. The script gives the same Rs to 1e-8 at both points. The toy rows give x = 25.0, 59.0 and 93.4, each with its slope returned, and TR tends to the table slew over 0.6.
     - Holds. The code comments put the flat part below "about 0.4". It ends at 0.464.
   * - IS-2 the step cut
     - One round on the pi (20 fF, 2 kohm, 80 fF) with toy rows of 4 ps/fF whose relative slopes at 100 fF are 1 - 0.5e-6 and 1 - 2e-6.
     - The first takes the step and gives 59.403 fF. The second gives x = 0.4642 and 59.279 fF, a jump of 0.21% for a change of 1.5e-6 in the table. Every x up to 0.4642 fits the slew and the slope equally well, so the table does not fix TR there.
     - Minor fault. We propose to take x = 0.4642 instead of the step for the whole flat part, so that the source is continuous at the cut. No table point reaches it today.
   * - IS-3 relative slope above 1
     - ``thevenin_source`` on the rows of ``Ceff.TheveninSourceHandCalculation`` (60, 420 and 80, 640 ps) at 200 ps and 100 fF.
     - The relative slope is 1.373, and the step with Rs = 1611.0 ohm is returned without a message. That source's own relative slope is 1, which is 27% below the table's.
     - Fault (low). We propose to stop with the transition table named when the relative slope exceeds 1 + 1e-6, as is already done for a falling slew. The hand calculation test would then expect that error. No real table point has a relative slope above 0.993.
   * - IS-4 the slope window at the load ends
     - Rounds on fit_24 (a short li1 tree, hd rise, 13.7 ps). A 30 um li1 wire into 1.7 fF. ``thevenin_source`` at 1300 fF and 1310 fF on hd rise at 10.001 ps.
     - Both load axes start at 0, so the window is never narrowed at the low end. It is narrowed above 1247.6 fF (hd) and 815.2 fF (hdll). fit_24 settles in 4 rounds (16.26, 12.35, 12.06, 12.036 and 12.034 fF) with Rs rising from 3568 to 3813 ohm. That is 10.24% above the ngspice-matched 10.916 fF, and the delay is 150.79 ps against 147.52 ps (ratio 0.445). The li1 wire settles at 4.054 fF with Rs = 5508 ohm. The window at 1300 fF runs from 1290 to 1310 fF and gives Rs = 2742.28 ohm. At 1310 fF it is one-sided from 1244.5 fF and gives 2742.13 ohm. Lookups are linear within each load interval, so every window inside one interval returns that interval's chord. The window matters only within 5% of a grid node, and at both axis ends of our tables it always lies inside the last interval (655 to 1310 fF and 428 to 856 fF). For the same reason the study's results do not move with the window width.
     - Holds. At small loads the chord's intercept drives Rs up (8.1 kohm at 2 fF), so shielding is underestimated. Every fitting point with a Ceff error above 6% lies between 7 and 25 fF, and the delay ratio there stays at or below 0.45. ``Ceff.TheveninSourceAtTheAxisEnds`` uses rows that are linear in the load, where every window gives the same source, so it cannot catch a wrong window. We propose a row with a kink inside 5% of the axis end.
   * - IS-5 ideal driver, exact answer
     - Tables made from the closed-form RC ramp response (the grid of ``Ceff.IteratedRecoversAnIdealDriver*``). The exact Ceff comes from ``pi_trip_time`` under the ideal source. Four drivers and pis that are not in the tests.
     - 2500 ohm at 600 ps, pi (25 fF, 4 kohm, 300 fF): 121.6075 against 121.6035 fF (+0.003%), 2 rounds. 900 ohm at 90 ps, (80 fF, 300 ohm, 120 fF): 181.8734 against 181.8826 fF (-0.005%). 1200 ohm at 1900 ps, (10 fF, 6 kohm, 500 fF): 207.6216 against 207.6517 fF (-0.014%), 3 rounds, final x = 12.6. 3000 ohm at 15 ps, (5 fF, 8 kohm, 60 fF): 6.5435 against 6.5434 fF, where the first round takes the step.
     - Holds.
   * - IS-6 weak rising edge on long met1
     - Rounds on fit_7 and fit_14 (hd buf_8 rise, both slews), then all 320 fitting points.
     - fit_7 at 247.5 ps goes through C = 271.77, 215.22, 216.64 and 216.60 fF, with Rs = 2805.2, 2823.9 and 2823.4 ohm and TR = 475.1, 401.0 and 402.9 ps. Ceff is 4.41% high, the delay 845.50 ps against 820.18 ps (ratio 0.617, was 1.016). fit_14 at 58.0 ps goes through 223.78, 169.51, 171.20 and 171.14 fF, with Rs = 2820.6, 2847.1 and 2846.1 ohm and TR = 412.3, 340.2 and 342.4 ps. Ceff is 3.14% high, the delay 623.50 ps against 608.99 ps (ratio 0.476, was 1.230). TR comes from the cell's output stage and barely moves with the input slew. Over the 320 points the worst ratio is 0.725 (fit_37, hdll rise), the median 0.036, with no miss, no failure, at most 5 rounds and a final x from 0.657 to 4.681.
     - Holds. Ceff stays 3 to 4.4% high on these edges.
   * - IS-7 rounds and grid nodes
     - ``estimate_ceff`` on 12 families of 4001 pis (r from 10 ohm to 100 kohm, steps of 0.23%) on both tables and edges, with Ctotal from 12 to 1300 fF.
     - At most 5 rounds and no failure. The largest change of Ceff between neighbours is 0.86%, on a 1300 fF family where Ceff near 280 fF falls about 0.85% per step of r all through that range. In the small families, whose Ceff crosses the nodes at 5.12, 10.24 and 20.47 fF (hd) or 6.685 and 13.37 fF (hdll), no step exceeds 0.13%, because the window that straddles a node blends the two chords. In the 1300 fF family the 0.1% round tolerance leaves Ceff within 0.007% of a run settled to 1e-9.
     - Holds.
   * - IS-8 bad tables
     - ``Ceff.TheveninSourceBadTablesFail`` (flat, falling, NaN and negative rows, no load and a load past the axis).
     - Each stops with the arc and its transition table named. The point fails and takes no default.
     - Holds. The existing listed miss ``Ceff.TheveninSourceOfAnIdealDriverSlowInputCorners`` (Rs +1.01% at x = 30, TR +1.64% at 990 fF) comes from interpolating an exponentially small load term, and no fitting point ends above x = 4.7.

IS-2 and IS-3 were fixed as proposed: a relative slope within 1e-6 of 1 now takes x = 0.4642, and a slope above 1 + 1e-6 stops with the transition table named (``Ceff.TheveninSourceHandCalculation``, ``Ceff.TheveninSourceEitherSideOfTheFlatPart``). The fitting-set figures did not move. The kinked-row case that IS-4 proposes is ``Ceff.TheveninSourceWindowOnAKinkedRowAtTheAxisEnd``, and the Ceff error of small nets that IS-4 shows is described in ``doc/method.rst`` and stands on the pending list under the stretch figure ``ceff_worst_pct``.

Review of the buf_8 landing
---------------------------

The buf_8 landing was run on a clean clone and probed by reading, by short runs and by a mutation trial: 30 random single-token mutants of ``src/*.cpp`` (seed 20261220), each built and run against the unit tests in a copy. Three repairs followed.

Four tests (``PiModel.RulesMatchLadderOnRandomTrees``, ``PiModel.RulesMatchLadderWithShortedWires``, ``PiModel.RulesMatchLadderExactlyOnLumpedSegments``, ``Table1.AlgorithmColumnShieldingRatio``) skipped whenever their bound was missed, so a later break of the rule they hold became a skip. A test may now skip only while ``signoff/pending`` holds a ``miss:Suite.Name`` row for it whose reason quotes the measured miss as the test prints it. An unlisted miss fails, a miss that differs from the quoted one (larger or smaller) fails until the row is updated, a listed test that meets its bound fails until its row is removed, and a missing or garbled pending list fails. Every such test ends in ``MET_OR_LISTED`` from ``tests/unit/support.hpp``, which ``ListedMiss.*`` holds. At the end of every run a row that names a test which ran without asking the list fails the run, and ``ListedMiss.ProjectRowsNameRegisteredTests`` stops a row from outliving a renamed test. With ``a.y1 * rc * rc / 24`` changed to ``/ 20`` in the wire-in-series rule, the first two tests above now fail where they skipped. ``Ceff.TheveninSourceOfAnIdealDriverSlowInputCorners``, which skipped in every run, now has its row.

The trial left 15 mutants alive. Each is listed below with its verdict. A mutant marked killed was applied to a copy of commit 6a67bf3 and the whole unit test binary was run; the test named is the one that failed. The same run left the three equivalent mutants alive, as expected.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Mutant
     - Verdict
     - Test or reason
   * - ``ceff.cpp`` ``ramp_k2`` bisection, ``rising(middle) < 0`` to ``<= 0``
     - equivalent
     - The bisection now returns a midpoint at which the function is exactly zero, as ``rising_crossing`` does, so the comparison only sees non-zero values and NaN, on which both forms take the same branch. Before that change the two forms gave results up to 6 ulp apart (case RV-2 below). A scratch program that runs both forms of the changed code on 4,000,000 random (TH, TR) pairs gave bit-identical results, and the changed code moves k2 by at most 8.1e-16 relative from the old one.
   * - ``ceff.cpp`` trip-time bracket stop, ``high - low`` to ``high + low``
     - killed
     - ``Ceff.CrossingByBisectionStopsAtTheBracketWidth``. The solver moved into ``rising_crossing`` (``src/ceff.hpp``) so that a waveform with a flat slope can drive it by bisection alone. The bracket around 1/3 shrinks below 1e-14 of its top on step 49, and 48 steps fail.
   * - ``ceff.cpp`` Newton slope test, ``slope > 0`` to ``>= 0``
     - equivalent
     - With a zero slope the mutant divides a non-zero error by zero (a zero error has returned earlier). The next point is infinite, which lies outside the bracket, so both bisect.
   * - ``reference.cpp`` zero driver delay accepted
     - killed
     - ``ReferenceResult.DriverFiguresMustBePositiveAndFinite``, on ``read_reference_result``, which now reads every figure of a finished run.
   * - ``kit.cpp`` ``split < text.size()`` to ``<=``
     - equivalent
     - ``std::string`` returns a null character at ``size()``, which is neither a digit nor a point, so the loop stops at the same place.
   * - ``characterise.cpp`` worst point of a slew interval, ``>`` to ``>=``
     - killed
     - ``Characterise.RefinementNamesTheWorstEdge``, with the rise edge worse, the fall edge worse and a tie on each axis. A tie names the first point in scan order. It kills the same mutant of the load-interval loop.
   * - ``characterise.cpp`` ``search_stop``, ``3e4 * load`` to ``3e4 / load``
     - killed
     - ``Characterise.SearchStopIsPastTheCommittedT90`` (the stop must be finite and lie after the output's 90% crossing at every grid point of both committed buf_8 tables). ``simulate_points`` now also refuses a point whose stop is not positive and finite before any run (``Characterise.PointWithoutAFiniteStopFailsBeforeAnyRun``), because an infinite stop left ngspice running without end.
   * - ``characterise.cpp`` ``search_stop``, ``+ slew / 0.6`` to ``- slew / 0.6``
     - killed
     - ``Characterise.SearchStopIsPastTheCommittedT90``.
   * - ``characterise.cpp`` step-study stop, ``3e4 * load`` to ``3e4 / load``
     - removed
     - The step study wrote the search stop out again. It now calls ``search_stop``, which the test above holds.
   * - ``characterise.cpp`` step-study edge, ``index % 2`` to ``index % 3``
     - killed
     - ``Characterise.StepStudyComparesLikeEdges`` runs the halving study on hd buf_8 (2.5 against 1.25 ps, 20 fF load end, inputs to 0.5 ns) and must pass. A rise compared with a fall moves the delay by 119%.
   * - ``characterise.cpp`` ``initial_points < 3`` to ``<= 3``
     - killed
     - ``Characterise.OptionsNeedAGridAndAWorker``, on ``check_char_options``, which also refuses no workers and empty chunks.
   * - ``characterise.cpp`` load search tolerance, ``<=`` to ``<``
     - killed
     - ``Characterise.LoadSearchTakesExactlyTheTolerance``. A transition exactly 0.1% off the target on either side is taken, and one double further out is not.
   * - ``tree.cpp`` zero load limit accepted
     - killed
     - ``TreeGenerator.BadLimitsFail``.
   * - ``bench.cpp`` ``score.median < lumped.median`` to ``<=``
     - killed
     - ``Fit.CandidateBeatsTheBaselineOnlyWhenStrictlyBetter``.
   * - ``bench_commands.cpp`` ``t < trees.size()`` to ``<=``
     - killed
     - ``SetJobs.EveryArcTreeAndSlewOnceArcsOutermost``, on ``set_jobs``, which now builds the job list of a tree set.

The mutation trial itself is not part of CI. Its 15 survivors are the whole list that the review handed over, and no further draw was made here. The rows for ``ramp_k2`` and for the listed-miss helper were run again at commit f93160a, after the changes that the review below asked for.

A reviewer with no part in these repairs then worked the cases below on a copy of commit 6a67bf3. Each fault was mended, and the repairs were checked with the mutants named in the last column, applied to a copy of commit f93160a.

.. list-table::
   :header-rows: 1
   :widths: 6 30 36 28

   * - Case
     - What was run
     - Result
     - Verdict and repair
   * - RV-1
     - The whole unit test binary.
     - 155 pass, and the one listed test skips with its row quoted.
     - Holds.
   * - RV-2
     - The ``ramp_k2`` mutant against the original on 4,000,000 random (TH, TR).
     - 1,076,347 results differ, by 1 to 6 ulp (``ramp_k2(2.7348846183237502e-11, 2.4621722187888134e-11)`` gives 1.375315829312286 and 1.3753158293122874). Both sit at the edges of a run of doubles where the computed function is exactly zero.
     - Minor fault in the claim, since a 4-ulp test can tell them apart. Mended in the code, as the table above says. The mutant is now bit-identical to the original.
   * - RV-3
     - The ``rate >= 0`` mutant on zero, negative zero, NaN, infinite and subnormal slopes and 300,000 random cases.
     - Same results and the same number of calls. The mutant raises the divide-by-zero flag, which nothing in the project reads.
     - Holds.
   * - RV-4
     - The ``split <= text.size()`` mutant on every string of up to 3 characters from a small alphabet, with the library's debug checks and the address and undefined-behaviour sanitisers.
     - Same split every time, no diagnostics.
     - Holds.
   * - RV-5
     - ``read_pending`` on 24 kinds of row.
     - Tabs, trailing spaces and CRLF read correctly. A key with a trailing colon, two dots or a parameterised name refuses the whole file. ``miss :Suite.Name`` and ``Miss:Suite.Name`` were taken as rows of other kinds.
     - Minor. A key without a colon, another spelling of ``miss:`` and a disabled test are now refused (``ListedMiss.GarbledOrAbsentListFails``), and a CR at a line end is dropped (``ListedMiss.TabsAndWindowsLineEndsRead``).
   * - RV-6
     - Rows added for a test that never calls the helper and for a disabled test.
     - The whole suite passed.
     - Fault, low. A row for a test that ran without asking the list now fails the run at its end (``ListedMiss.RowsOfTestsThatNeverAskAreFound`` on the rule; with a row added for ``Ceff.TripTimeRegimesOfTheRampCase`` the binary exits 1). Rows for disabled tests are refused.
   * - RV-7
     - The helper and the Thevenin test read.
     - A listed test skipped whatever its miss, so a miss could grow unseen, and ``abs(error) >= bound`` let a NaN pass.
     - Fault, moderate. The row must now quote the measured miss (``ListedMiss.MissOtherThanTheRowStatesFails``), and the guarded tests count NaN as a miss (``!(abs(error) < bound)`` in the Thevenin test, a NaN-keeping worst in the pi-model tests).
   * - RV-8
     - Two mutants of ``support.hpp``, the fail branch turned into a skip and rows matched by prefix.
     - Both survived.
     - Fault. ``MET_OR_LISTED_IN`` takes the list's path, and ``ListedMiss.MacroFailsPassesAndRecordsTheAsk`` drives its fail and pass branches with ``EXPECT_FATAL_FAILURE``. A test name that is a prefix of a row's name is a case of ``ListedMiss.UnlistedAndMissingFails``. Both mutants are now killed, and so are a row quoted anywhere but its start and an audit that ignores the ask. The skip branch is run by the listed Thevenin test in every run.
   * - RV-9
     - The guarded tests read.
     - ``Table1.AlgorithmColumnShieldingRatio`` needed only one counted row, and ``std::max`` drops a NaN in the pi-model tests.
     - Minor. The Table 1 test now needs all six rows over 5 fF, and the pi-model worst keeps a NaN.
   * - RV-10
     - The new tests read, and the reviewer's own mutants run against them.
     - Killed: ``search_stop`` without the ramp term, with 3e3 for 3e4 or no margin, the step study comparing a step with itself, an infinite stop accepted, the secant check dropped, trees outermost in ``set_jobs``, a zero sink delay refused. Alive: a search-stop margin of 0.5 ns for 2 ns, because the test holds only that the stop lies after the 90% crossing.
     - Holds. The margin is a cost choice (a short stop costs a retry), not a rule a test can hold.
   * - RV-11
     - The refactors read, and their tests run.
     - ``trip_time``, ``run_reference`` and ``step_study`` behave as before. ``simulate_set`` now stops on a tree without slews, which ``read_tree`` already refuses. A chunk of 0 points would have looped without end in ``simulate_grid`` and is now refused.
     - Holds.
   * - RV-12
     - The build after the unused test helper was removed.
     - No warning with ``-Wall -Wextra``.
     - Holds.
