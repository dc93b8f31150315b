Method
======

numpisheet reduces the RC tree of a net to a pi model, finds the effective capacitance (Ceff) that the driving cell sees, and reads the driver's delay and slew from tables that we characterise ourselves with ngspice at ss_n40C_1v44. The method follows Strojwas, "An Algorithm to Efficiently and Accurately Compute the Effective Capacitances of Interconnects Driven By Logic Gates" (sections 2 to 5), with one refinement of ours that became the primary estimator. Everything below is built for the sky130_fd_sc_hd and sky130_fd_sc_hdll buf_8, xor2_1 and mux2_1 pairs. The other cells of the plan stand in ``signoff/pending``.

Corner and tables
-----------------

The corner is configured by name. Voltage, temperature, thresholds, units and the slew derate are read from each library's own Liberty header, and the process (``ss``) from ``default_operating_conditions`` and the library name, because every header says ``nom_process : 1.0``. The two libraries derate slew differently (1.0 for hd, 0.75 for hdll), so inside the tool every slew is the physical 20-80 time, and each library's derate turns it into its table index only in the CSV files.

The tables are characterised on the C-only extracted netlist that ``signoff extract`` writes, with the kit's combined models for the ss section included file by file. A linear input ramp through the 20-80 slew drives the cell, a lumped capacitor loads it, and ``.measure`` gives the input 50% time and the output 50%, 90% (10% on a fall), 20% and 80% times. Lookups are bilinear between log-spaced points, and a query off the table is an error that names the arc, axis and value.

Each cell, related pin and sense has its own file, ``data/char/CORNER/CELL.RELATED.SENSE.csv`` (for example ``sky130_fd_sc_hd__xor2_1.A.negative_unate.csv``), holding both output edges of that arc with its ``when`` and the related pin's capacitance. A file is rebuilt whole by ``numpisheet characterise --cell CELL --arc RELATED/SENSE``, so that CI can re-simulate a sample of files and signoff can compare each with its committed copy.

.. list-table:: Records of one arc file (library units)
   :header-rows: 1

   * - Record
     - Content
   * - ``cell_rise``, ``cell_fall``
     - input 50% to output 50%
   * - ``rise_transition``, ``fall_transition``
     - output 20-80 time divided by the library's slew derate
   * - ``rise_t90``, ``fall_t90``
     - input 50% to output 90% of the swing
   * - ``max_step``
     - transient maximum step of the point, shared by both edges
   * - ``rise_state``, ``fall_state``
     - the side state kept at the point, for an arc with more than one
   * - ``capacitance``
     - the related pin's capacitance, charge over swing

.. list-table:: Arcs and side inputs
   :header-rows: 1

   * - Cell
     - Arc and sense
     - Side inputs (``when``)
   * - buf_8
     - A to X, positive
     - none
   * - xor2_1
     - A to X, positive / negative
     - B = 0 / B = 1
   * - xor2_1
     - B to X, positive / negative
     - A = 0 / A = 1
   * - mux2_1
     - A0 to X, positive
     - S = 0, A1 at the slower level
   * - mux2_1
     - A1 to X, positive
     - S = 1, A0 at the slower level
   * - mux2_1
     - S to X, positive / negative
     - A0 = 0, A1 = 1 / A0 = 1, A1 = 0

The two senses of xor2_1 differ by a factor of about 2.6 in delay at the same load, so they are never merged. Where an arc has several states of its other inputs within one sense (mux2_1 A0 and A1), every state is simulated and, at each grid point, the state with the larger delay is kept with its own transition and t90, as Liberty expects of an arc whose ``when`` leaves an input free. The reference deck holds the side inputs in the state that the table kept at the grid point nearest to its slew and load. Each input pin's capacitance is measured with the other inputs in the first state that sensitises it.

The maximum transient step of a point is a function of its physical input slew and load alone::

    step = 2.5 ps x max(1, slew / 2.5 ns) x (1 + min(1, slew / 100 ps) x load / 250 fF)

A fixed 2.5 ps was needed on the fastest points, but it made a slow point cost several thousand steps. The load term is held back below a 100 ps input because the cell's inner edges follow the input ramp: with a load term alone, the hd buf_8 fall delay at a 10 ps input and 463 fF moved by 0.2% against the 2.5 ps table, although every grid corner passed its halving run. Because the step never depends on an earlier run, a refined run and a rerun of the same grid use the same step and give the same numbers. The stop time is likewise a function of the slew, the load and the arc's axis end. Each arc's table is held by a halving run at the four corners of its grid (fastest and slowest input, no load and the axis end, both edges, every side state), which must move no delay, transition or t90 by more than 0.1% or 0.1 ps, and an arc that fails it is not written. The grids, halving runs, refinement, pin capacitances and the cost of the buf_8 pair with the fixed and the new step are in ``doc/reports/characterisation.txt``.

Pi model
--------

Each wire carries its total R and C from the technology LEF's per-micron values at minimum width, distributed evenly. The reduction walks from the sinks to the driver and keeps a pi model (C1 near, R, C2 far) at every node, built from the first three moments of the driving-point admittance (section 4 of the thesis): moments add for branches in parallel, and a wire in series with a pi gives the moments of the distributed line loaded by it. A subtree with no resistance is carried as a lumped capacitance. The rules agree with an Eigen MNA solve of the same trees to better than 1e-9 (``PiModel.RulesMatchLadderOnRandomTrees``), and an open wire gives C1 = C/6, C2 = 5C/6 and R = 12R/25.

Effective capacitance
---------------------

The driver is replaced by a Thevenin source, a ramp of full-swing time TR through a resistance Rs, and the 50% time TH of that source into the pi is solved in closed form (section 2) with a bracketed Newton iteration. Each estimator turns TH into a capacitance in its own way.

.. list-table::
   :header-rows: 1

   * - Estimator
     - Rs and TR
     - Ceff
   * - ``thesis_step``
     - Rs = (t90 - t50) / (Ctotal ln 5) from the tables at Ctotal; step source
     - Cstep = TH / (Rs ln 2), then the Kahng-Muddu term
   * - ``thesis_ramp``
     - Rs as above; TR = input 20-80 time / 0.6
     - Cramp = TH / (k2 Rs) from the single-capacitor ramp equation, then the Kahng-Muddu term
   * - ``unblended``
     - as ``thesis_ramp``
     - Cramp
   * - ``empirical``
     - as ``thesis_ramp``
     - C1 + C2 / (1 + 8.5 R^2 C2 / (Rs TR)) (section 5)
   * - ``iterated``
     - Rs and TR fitted to the tables at the current Ceff (below)
     - Cramp under that source, repeated until Ceff moves by less than 0.1%, at most 20 rounds
   * - ``lumped``
     - none
     - Ctotal

A lumped root, or R C2 below 1e-6 of Rs Ctotal, gives Ceff = Ctotal for every estimator. Values are reported as computed and never clamped. A Ceff that leaves the table (a negative value from the blend, for example) fails that point's lookup and is counted as a miss of that estimator.

The Kahng-Muddu term
~~~~~~~~~~~~~~~~~~~~

The OCR copy of the thesis damages the Kahng-Muddu formula. What survives is

    Ceff = Ctotal - 5 (Ctotal - Cx) + (Ctotal - Cx) N / (1 + DLD / DNL)

where Cx is Cstep or Cramp, DLD the table delay at Ctotal, DNL the table delay at no load, and the numerator N is unreadable. The factor 5 is borne out by the thesis's Table 1: computing Cramp for each row from its Rs, pi and ramp, the algorithm column gives (Ctotal - Ceff) / (Ctotal - Cramp) between 4.605 and 4.831 on the six rows where Ctotal - Cramp exceeds 5 fF (``Table1.AlgorithmColumnShieldingRatio``). The blend therefore extrapolates the shielding rather than holding Ceff between Cx and Ctotal.

N is the one constant of the thesis method that we fit, on the fitting trees only, as the least-squares solution of the relative Ceff error (Ceff is linear in N). The fitted values are in ``data/method/ss_n40C_1v44.csv`` and ``doc/reports/fit.md``: about 10 for both forms, so that with DLD/DNL near 1 the term nearly cancels the factor 5. In the limits, Cx = Ctotal gives Ctotal for any N, and a large DLD/DNL gives Ctotal - 5 (Ctotal - Cx), which goes below zero whenever Cx is under 80% of Ctotal.

The iterated source
~~~~~~~~~~~~~~~~~~~

The thesis takes Rs from t50 and t90 at Ctotal and keeps the input ramp as the source ramp. The iterated estimator takes both from the tables at the current Ceff instead. For a single capacitor C driven through Rs by a ramp of TR, the 20-80 time is tau f(TR/tau) with tau = Rs C, and its relative slope with load, (C / slew) d slew / dC, depends on TR/tau alone. So the table's transition at (slew, C) and its slope over a window 5% either side of C fix TR/tau, then tau, then Rs = tau / C. Up to TR/tau = 0.4642, where the ramp ends at the output's 20% crossing, the slew of a ramp equals that of a step, so a relative slope of 1 takes that longest flat ramp, and a slope above 1 is an error. The pi and the capacitor are then matched on their 50% times under that source, which gives the next C.

This rule was chosen among seven variants on the fitting set (the first rule took Rs from t50 and t90 at the current C and TR from the slew alone). It has no fitted constant. A review of it with worked cases is in ``doc/design_review.rst``.

Primary estimator
-----------------

The primary estimator, whose delays the tool writes, is chosen once on the fitting set: the least worst delay ratio among ``thesis_ramp``, ``thesis_step``, ``unblended`` and ``iterated`` that beat the lumped baseline in both worst and median ratio. It is ``iterated``; the fitting-set table that chose it is ``doc/reports/fit.md``. Every estimator is reported beside it on the unseen trees (``doc/reports/unseen_buf_8.md``), so that the thesis method's own error at this corner stays visible.

Limits of each estimator
------------------------

.. list-table::
   :header-rows: 1

   * - Estimator
     - Where it fails at this corner
   * - ``thesis_step``, ``thesis_ramp``
     - Strongly shielded nets (long met1 and met2): the factor-5 extrapolation drives Ceff below C1 or below zero, and the point leaves the table.
   * - ``unblended``
     - Long nets, where Rs at Ctotal misstates the driver: on the fitting set Cramp errs both ways on both edges.
   * - ``empirical``
     - Its constant 8.5 was found on the thesis's own HSPICE runs; on the fitting set it over-shields (Ceff low) on long nets of both edges.
   * - ``iterated``
     - The weak rising edge on long met1 and met2 stays the tightest case (Ceff a few percent high). On small nets (Ceff of 7 to 25 fF) the table's slope near load 0 drives Rs up and Ceff runs up to about 10% high, although the delay stays within its bound there. Where TR/tau lies above about 10 the slope carries little information. The driver slew it reports is the table slew at the 50%-matched Ceff, which misstates the slew of a shielded net (``todo:driver_slew``).
   * - ``lumped``
     - Every net with resistive shielding.

Reference
---------

The reference is ngspice on the same extracted netlist. A deck holds three copies of the driver on one input ramp: on the full tree (each wire a ladder of 20 pi-sections), on the pi model, and on a lumped capacitor. The reference Ceff is the lumped load that crosses 50% at the tree's time, found by a secant search to 0.1% in at most 12 transients. The ladder convergence run is ``doc/reports/ladder.txt``. Every figure is a ratio |delay - ngspice| / max(2 ps, 5% of ngspice).

Trees are random with fixed seeds, one layer per tree (met1, met2 or li1), with one to four sinks of our own measured buf_8 A capacitance, up to about 3 mm of met1 and met2 and the li1 length of equal resistance, and with a total load inside the smaller load axis of the two cells. The fitting set (40 trees, seeds 1 to 40) chose N and the primary estimator and the iterated rule; the unseen set (100 trees, seeds 1001 to 1100, input slews at least 2% away from every grid slew) is only measured: by ``tools/main_job`` at both slews of every tree (800 points), and by the ``heldout`` bench under signoff at the first slew of every tree (400 points, to fit CI's time).
