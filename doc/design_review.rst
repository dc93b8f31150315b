Design review
=============

The plan was reviewed twice before it was built. The first review hunted three kinds of failure (ordinary operation, limits and errors, budgets) with short runs on plain netlists and led to findings DR-1 to DR-11. The second review read the plan and the specification without simulating and raised four cases (R2-1 to R2-4). Each finding is listed below with its failing case, severity, the fix in the design and the test or run that covers it. "Not built yet" names the part that will owe the test, and such parts stand in ``signoff/pending``.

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
     - A step through Rs into the open-wire pi (C/6, 0.48 Rs, 5C/6) crosses 20%, 50% and 80% at 0.051, 0.512 and 1.750 Rs C, a 20-80 time of 1.70 Rs C, while a lumped Ceff of 0.739 C gives 1.02 Rs C, 40% short. On the fitting set (first iterated rule) the table slew at the iterated Ceff lies between -34.2% and -0.3% of the ngspice driver-pin slew, with a median of -6.6%, and 196 of 320 points are more than 5% off. The case holds.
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
