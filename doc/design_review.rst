Design review
=============

The plan was reviewed before any design work, and every fault found was fixed in the ANCOR architecture with no bound eased. The table keeps the nine findings of the Design review of the ANCOR plan with the test or run that covers each, and a row whose test comes with later work names that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - dfrtp_1 CLK to Q at a 10 ps input slew and 0.5 fF read 204.9 ps with a 50 ps step limit and 197.0 ps at 1 ps, with ngspice's default truncation tolerance. A limit of a tenth of the fastest edge would cost 1.1 s a run.
     - Blocks the mission (bound or CI time)
     - Every run uses signoff's simulator options with a 10 ps step limit.
     - ``tests/step.test`` halves the 10 ps limit at each cell's fastest slew and lightest load and needs the delay to move by less than 0.5 ps.
   * - 2
     - A recount of the six cells gives 25 delay lanes, 58 constraint tables and 11 pulse-width tables, about 33,000 runs a corner instead of 8,000. Lockstep with idle lanes raises this to about 53,000 runs, or 88 min a corner on the CI machine.
     - Breaks CI time
     - CI builds a fixed sample (dfrtp_1 and dlclkp_2 complete, sdfxtp_1's CLK to Q) at both corners, and ``make lib`` builds the full set with a committed sign-off report. The planner packs passes, each session reports its lane use, and the budgets are recomputed per step.
     - CI builds the sample of this work (dfrtp_1 and dlclkp_2 at both corners), each session reports its lane use, and CI prints each step's wall time. The measured times are given in ``doc/reports/first-cells.md``.
   * - 3
     - The kit's tt values for dlclkp_2 GATE setup (118, 47 and 91 ps at CLK slews of 0.01, 0.5 and 1.5 ns) through a quadratic miss by 28 ps at the one-third point and by 14 ps after one split. All 42 tables miss 5 ps after one level.
     - Blocks the mission (constraint bound)
     - Refinement is recursive, by passes inside the session, up to four levels and with no fallback to the first interval. Brackets are seeded from neighbouring points to keep a point near ten runs.
     - Later work: the constraint bench at unseen interior points, held to 5 ps worst by a ``[[spec]]`` row.
   * - 4
     - The hot_low library was written with the tt header (``voltage_map VPWR 1.8``), so ``write_path_spice`` drove 1.8 V and dfrtp_1 CLK to Q read 309 ps against 364 ps at 1.62 V and 125 C.
     - Blocks the mission (paths miss 10 %, signoff's view check)
     - Supply, nominal values and operating conditions come from the corner, and only the corner-independent header lines are compared with the kit. The path decks' model file carries ``.temp``.
     - ``tests/header.test`` checks supply, nominal values and operating conditions against the corner, and the corner-independent lines against the kit's. Later work: correlate's tests check a path deck's supply and temperature.
   * - 5
     - A ``*R_NET`` with ``*C2_R1_C1 0.01 200 0.04`` on a gated clock is kept by OpenSTA for rise and max only. CLK fall to GCLK fall then sees 3.4 fF and reads 0.172 ns against 0.269 ns for the same net as a ``*D_NET``.
     - Makes figures wrong, and the SPEF fault could not turn a pass into a fail
     - OpenSTA reads the reduced SPEF only to prove that it reads. Reduced models are timed through ``sta::set_pi_model`` and ``sta::set_elmore``, and the moments include the sink pin capacitances.
     - Later work: the wire bench on both edges at min and max, and the SPEF-scaling fault.
   * - 6
     - dlxtp_1 setup_falling with D 2 ns before GATE falls. The latch is transparent, so there is no GATE to Q delay to push out, and a pushout rule either never brackets or writes 1.83 ns where the kit has 0.04 to 0.37 ns.
     - Blocks the mission (a required arc)
     - Trial criteria are set per arc kind in a table. The latch's setup is judged on D to Q from the D edge, and every hold on whether the stored value stands.
     - Later work: a dlxtp_1 constraint test at one point against the same bisection run one step at a time in separate decks.
   * - 7
     - The pi sign fault flips y2, keeps both capacitances and turns R into -185 ohm. Ceff runs away and the net is only reported as an error, so the bench has no figure that can miss and signoff counts no catch.
     - The planted fault cannot be shown
     - Reduce checks R > 0, near C >= 0, far C > 0 and real negative poles. The wire bench always prints each model's worst error ratio and an invalid-model count, both held by ``[[spec]]`` rows.
     - Later work: the pi fault's ``[[fault]]`` entry, which names the invalid-model row.
   * - 8
     - The rise/fall swap on dfrtp_1. At 0.0005 pF its two transitions differ by 0.3 to 0.5 ps, and its delays differ by 1.2 to 2.7 ps at 0.0248 pF, so signoff's one sampled point can miss the swap.
     - Hides a failure
     - The patch swaps both the delay and the transition tables of the arc, and the entry names the item that ``report.json`` shows differing by more than the bound at both corners.
     - The ``[[fault]]`` entry for the swap in ``signoff/ancor.toml`` with ``tests/faults/dfrtp_swap_rise_fall.patch``, run on every landing.
   * - 9
     - ``write_path_spice`` writes ``.tran 1e-13 3.1e-08`` with no step limit. A deck with a clock gate, a 60-section net and eight flops took about 9 min for its 31 ns.
     - Breaks CI time
     - Each deck's ``.tran`` is rewritten to a 1 ps step with the 10 ps limit (about 8 s a deck), and the models come through direct includes.
     - Later work: correlate's run time, printed in CI against its 4 min line.

Second review of the plan
-------------------------

A second review of the plan found four more cases. Cases a and d came with the constraint work and are built. Cases b and c stand on the pending list until reduction and correlation are built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 40 20

   * - Case
     - Failing case
     - Rule for the fix
     - Status in this work
   * - a
     - A hold found with no CLK to Q pushout limit comes out too small.
     - The constraint work adds a 10 % CLK to Q (or CLK to GCLK) pushout check to every hold trial whose output switches, against a reference with the data edge 2 ns after the clock.
     - Built. The hold trials of dfrtp_1 (D rising and falling) and the falling-GATE hold of dlclkp_2 fail on a 10 % pushout. ``tests/second.test`` judges dfrtp_1's two boundary hold trials off their waveforms: at -27.15 ps CLK to Q is 238.2 ps against a 216.1 ps reference and fails, at -26.95 ps it is 237.0 ps and passes.
   * - b
     - The two-pole fit is unstable for a sink tapped 56 to 62 % along a uniform wire. The moments m1 = -0.42, m2 = 0.1694 and m3 = -0.0686 give a positive pole near +24.5.
     - Reduction takes both poles from the first four driving-point admittance moments, which are real and negative for an RC tree, and matches only the residues per sink.
     - Not built yet, listed as pending
   * - c
     - Whole paths at 125 C are judged against wires at 30 C. The tree SPEF is written at tref and ``write_path_spice`` copies its resistors unscaled, so at hot_low (tc1 near 0.003/K) they are about 1.29 times too low.
     - Correlate writes a corner-scaled full SPEF under ``build/spef/CORNER`` and uses it for OpenSTA's full-wire timing and for every ``write_path_spice`` deck. A test compares one resistor with its scaled value.
     - Not built yet, listed as pending
   * - d
     - No check holds the min_pulse_width tables to 5 ps.
     - The constraint bench includes every min_pulse_width table, with fresh bisections at unseen slews for each pulse polarity and a ``[[spec]]`` row at 5 ps.
     - Built. The bench bisects every constraint table of the written library, pulse widths included, and ``[[spec]]`` rows hold the worst pulse error of each cell to 5 ps.

Constraint sessions
-------------------

Building the constraints showed a case that the plan had not priced, so it is kept here with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - Fourteen constraint lanes in one circuit at hot_low: a trial cost 1.8 s a lane, against 0.23 s for the same lane alone. Each lane's bisection moves its own data edge, so the short time steps around edges never fall together, and a corner's constraints would have taken hours. Delay lanes, whose edges are placed in shared phases, cost 0.86 s a lane run against 0.5 s alone.
     - Breaks CI time
     - Every constraint table runs in a session of its own, which still reads the models once and runs all its passes in one ngspice process. Delay arcs keep their shared sessions. At most ``-jobs`` sessions run at a time, and the CI sample builds one constraint table of each kind a cell, while ``make lib`` builds them all.
     - The session times in ``doc/reports/constraints.md``; CI prints each step's wall time.
   * - 11
     - dlclkp_2's CLK pulse width with GATE high and GATE low as two lanes of one session: the re-run of the last bracket's ends (615.40 ps failing, 615.60 ps passing) flipped, because each lane's trial moved the other's time steps by femtoseconds, and the point was left out although the cell is deterministic.
     - Makes figures wrong (arcs left out for no fault of the cell)
     - The side states of a table run their trials one after another in their own phases of each run, and the last bracket's ends are run again 0.5 ps outside the bracket. A cell that passes and fails at random still fails this check.
     - ``tests/random.test`` (a stand-in flop with a random output is left out and named); ``tests/bisect.test`` (ends that no longer fail and pass).

Review of the changed plan
--------------------------

After the first two steps were built, the plan changed in five places, and a fresh review of the changed parts found five faults, numbered after the project's own rows. Rows 13 and 14 came with the cheaper constraint search and are built. Row 16 is measured with sdfxtp_1's CLK to Q and again with the wire bench, row 15 came with the RC trees, and row 12 comes with the pi model and the effective capacitance.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - Plain false position on dfrtp_1's setup at hot_low with both slews 0.5 ns. CLK to Q is 391.1, 349.6, 336.3 and 320.1 ps at offsets of 82, 86, 90 and 100 ps against a limit of 336.5 ps, a convex figure, so every estimate lands on the passing side and the failing end never moves. Six 10 ps brackets were still 1.7 to 9.8 ps wide after 22 trials.
     - Blocks the mission (no point converges)
     - The Illinois rule halves the figure of an end kept twice in a row, and once the estimates settle within 0.5 ps the next trial goes 0.2 ps past the estimate toward the end that has not moved. Halving is the fallback where an end has no figure. The target is 10 trials a point on average.
     - ``tests/bisect.test`` runs the planner on this recorded curve from brackets centred 7.3 ps low and 6.2 ps high and needs 89.93 ps within 0.5 ps. The trials a point of the CI sample are in ``doc/reports/constraints.md``.
   * - 14
     - A reference trial per GATE slew for dlxtp_1's setup_falling. D to Q falls at hot_low in 167 ps at a D slew of 0.01 ns and in 416 ps at 1.5 ns, so a reference keyed by the GATE slew either fails every trial or passes one at 2.7 times the true delay.
     - Blocks a required arc, or writes it wrong
     - The reference is keyed by the side state and the slew of the pin that triggers the measured delay: the clock for flops and clock gates, D for the latch.
     - ``tests/bisect.test``: two latch setup points with D slews of 0.01 and 1.5 ns take two reference trials, and two flop points that share a CLK slew take one.
   * - 15
     - The planned scaling test against ngspice's own ``res_generic_m1``. The tech LEF gives 8.93 ohm for 10 um of minimum-width met1 at 30 C and the kit's model 12.39 ohm (its width bias), and ngspice 45 ignores the model's ``tref`` and scales from a ``tnom`` of 27 C, so the test could not pass, and loosening it would check nothing.
     - The test cannot pass
     - ANCOR's scaled value is compared with ngspice's scaling of a plain resistor of the same tech-LEF value, with the kit's ``tc1`` (0.003179) and ``tc2`` (3.094e-7) and ``tnom`` at the models' ``tref`` (30 C). The trees follow the tech LEF.
     - ``tests/reduce.test`` (reduce-scale-ngspice): 10 um of met1 at 125 C, 8.929 ohm at 30 C times 1.3048, agrees with ngspice's operating point within 0.1 %, and the test names both facts.
   * - 16
     - sdfxtp_1's CLK to Q has four side states (SCE and the unselected input at either level). 133 runs at 0.86 s a lane run is about 7.6 min a corner against a 3 min line, and the fault's rebuild repeats it. ``make lib`` is about 7.8 CPU-hours by the table count, not 6.
     - Budget lines wrong (CI stays under 60 min)
     - Budgets per table and lane at the slower measured machine. sdfxtp_1's lanes are split into sessions when cores are free, and the sample shrinks, never a bound or a grid.
     - Measured in ``doc/reports/scan-flop.md``: 133 runs in one pass, 631 and 674 CPU-s a corner (1.2 to 1.3 s a lane run), and 708 s for the fault's rebuild inside ``signoff run``. The six-cell libraries (``doc/reports/full-library.md``) took 595 and 605 CPU-min a corner, about 10 CPU-hours each against the 7.8 estimated above for ``make lib``, because the select and enable tables of sdfxtp_1 and edfxtp_1 carry two side states and refine to four levels. The CI sample's sessions took 105 CPU-min, about 53 min on two cores, so the sample must shrink before CI runs on two cores (listed). The lanes are not split yet, and CI prints each step's time. In CI on a clean clone of commit d249cf4, against the budget table of the architecture: sdfxtp_1's CLK to Q took 513 CPU-s and 544 s of wall time at hot_low and 527 and 563 s at tt_025C_1v80, past its 8 min line; the wire bench took 58 and 54 s a corner (75 and 65 ngspice CPU-s), inside its 3 min line; the sign-off with its three planted faults took 622 s (faults 539 s), inside its 12 min line. The unit tests took 199 s against 2 min, the sample 1,010 s against 18 min, and all of CI about 30.5 min against 47.

Constraint search in the planner
--------------------------------

Building the cheaper search changed where it runs, so the change is kept here with its measurement. No reviewer outside this work has looked at it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - The plan runs a point's whole search inside the control loop. With widening inside the job and a trial count that differs from point to point, each run's phase lengths depend on offsets that are only known inside the loop, and the Illinois state of every job would have to be kept in ngspice vectors, where a fault shows only as a wrong table.
     - Makes figures wrong (a search that cannot be tested)
     - The planner runs the search between passes and hands ngspice one or two trials a point each pass, with each run's phases laid out for its own offset. The deck measures each trial's figure and final level, and the planner judges it. A planner call costs 0.44 s of wall time and 0.17 s of CPU, measured once by running the planner on a copy of a recorded dfrtp_1 pulse session, against 0.14 to 0.26 s a trial.
     - ``tests/bisect.test`` runs the planner pass by pass with recorded and straight figures and no ngspice; the session counts and times are in ``doc/reports/constraints.md``.

Wire models
-----------

Building the RC trees, the two-pole model and the driver side found three more faults, numbered after the project's own rows. No reviewer outside this work has looked at them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - The sinks' pin capacitance taken from the Liberty's one ``capacitance`` (1.357 fF for dfrtp_1's CLK at hot_low, charge over the whole swing at 0.1 ns). A flop's first inverter switches while the pin moves, so the charge it draws near the threshold grows with the pin's slew: the two-pole model missed by 1.46 times its allowance on the 200 um li1 line at a 1.5 ns slew (the bench run before this work), and the development li1 line would need 1.31 fF at 0.01 ns and 1.72 fF at 1.5 ns (a one-off probe that solved for the capacitance).
     - Blocks the mission (wire bound)
     - A receiver table per clock pin (the charge of an ideal ramp to each tenth of the threshold, twelve slews, both edges, from ``tools/receivers.tcl``), and each sink's capacitance weighted over the approach to the threshold by the net's slowest time constant, at the sink's own slew, found again until it settles. One model an edge.
     - ``tests/receiver.test`` (by hand, and a second simulation within 1 %); the wire bench in CI on commit d249cf4: two-pole worst 0.532 at hot_low and 0.419 at tt_025C_1v80, ``doc/reports/trees.md``.
   * - 19
     - The Thevenin driver's resistance as ln 2 times the slope of the delay table, as OpenSTA's DMP takes it. For dlclkp_2 at hot_low that is 1.4 to 1.5 times less than the slew table's slope implies (1,437 against 2,000 ohm falling at 110 fF, a one-off reading of the hot_low tables), so the pi's far capacitance is too lightly shielded and the driver reads slow: 1.42 times the allowance on the development line ``clk_tree_14`` falling at a 0.01 ns CLK slew.
     - Blocks the mission (wire bound)
     - The resistance from the slew table's slope, with the ramp fitted to the delay and slew at Ceff. On the development trees 01, 12, 13 and 14 the driver's worst became 0.83 and the sink's 0.85 (one-off runs of the chain bench).
     - Not met: the chain bench (``bin/ancor tools/wires.tcl chain``), run once on the unseen trees after this choice, gives a driver worst of 0.965 at hot_low and 1.052 at tt_025C_1v80 and a sink worst of 1.121 and 1.054, all set by ``clk_tree_20`` (2 mm of met1, 12 flops), where the model reads 4 to 6 % slow. The development lines ``clk_tree_15`` (1.75 mm of met1) and ``clk_tree_16`` (250 um of li1), added afterwards, miss at hot_low too (sink 1.037, driver 1.010). The chain is no sign-off bench yet (listed).
   * - 20
     - A tree SPEF keeps each resistor's layer in its node names (``clk_tree_11:met2_1``) so that reduce can scale it. OpenSTA warns that such a node is not a pin or net:number (warning 1654) and drops its capacitance: ``clk_tree_11`` read 0 pF of wire in ``sta`` and 0.0057 pF with its nodes renamed ``clk_tree_11:N``.
     - Makes figures wrong (correlate would time bare pins)
     - The scaled full SPEF that correlate hands to OpenSTA must name its inner nodes NET:N; the trees keep their layer names for reduce.
     - ``ancor::reduce`` writes the full tree with its inner nodes renamed ``NET:N``; ``tests/reduce.test`` reads the written ``clk_tree_11`` in a fresh ``sta`` with no warning and 0.0057 pF of wire. Correlate itself is not built (listed).

The trial's history
-------------------

A ``signoff`` draw with a new seed on the committed hot_low library found the fault below, and the Design review of the ANCOR plan (review of the third change) numbers it 22. Its rows 17 to 21 come with the CCS tables, the region-Ceff driver and correlation, and are not the project's rows 17 to 20 above. No reviewer has read the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - dlclkp_2's GATE setup fall at hot_low, CLK 282.2 ps and GATE 173.3 ps: the table gave 100.6 ps, and ``signoff`` (seed 65) saw GCLK pulse fully at 105.7 ps. The trial's CLK edge came 1.3 ns after GATE rose. Node ``a_381_369#`` sits between the GATE pull-up, then off, and a pass device, and decays through subthreshold current only: 0.58 V 2 ns after the edge, 0.39 V after 100 ns, 0.33 V after 3 us and at the operating point. When GATE falls the pull-up must charge it back, so the setup grows with the time GATE was high.
     - Makes a delivered table optimistic
     - Every trial starts from the DC operating point of its side state. A settling run sets the state through the testbench's edges once, and its node voltages become a ``.nodeset`` on every node of the cell, so that ngspice's operating point keeps the stored level. Every index point is searched again right after the history, from the first search's bracket, and the larger constraint is written. 1-D tables are checked at a quarter, a half and three quarters of each interval.
     - ``tests/settle.test``: from the operating point the point fails at 105.7 ps and holds at 108 ps, the old start passes at 100.6 ps. The rebuilt hot_low table gives 106.1 ps there, and ``signoff run signoff/ancor-full.toml`` ended SIGNOFF PASS with seeds 0, 65, 66 and 67 (the constraints report, Settled trials). Not met: the settling probe (``bin/ancor tools/settle.tcl hot_low 100 2`` and the six cells) moved 38 of 70 side states by 0.5 ps or more with a 100 ns hold against the operating point, worst 4.37 ps (edfxtp_1's D setup fall), and 3 us holds moved dfrtp_1's D setup fall by 3.21 ps and its hold fall by 2.59 ps, so the flops' constraints still depend on how long the state was held. The flops need more right after their state was set than from the operating point, so every index point is now searched from both starts and the larger is written (the constraints report, Two starts): the second start raised the flops' D hold fall by up to 13.27 ps at hot_low. Against that larger start the 100 ns hold still moves 36 of 70 side states by 0.5 ps or more, 8 of them upward by at most 1.01 ps (listed). The full sign-off of the two-start libraries with seeds 65 and 75 passed liberty, logic, arcs (249 of 249) and reference, and failed one bench row, edfxtp_1's hold at hot_low (5.67 ps, pessimistic), whose table is now left out; it has not been run again since (listed).

The clock gates' CCS tables
---------------------------

The Design review of the ANCOR plan (review of the third change) numbers the finding below 17. It came with the CCS driver tables and is not the project's row 17 above. No reviewer has read the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - OpenSTA's ``ccs_ceff`` on CCS vectors sampled from 2 % to 99.5 % of the swing: error 1700 (no supply named VDD), then a segmentation fault in ``report_dcalc``, and once both are avoided the waveform reads 4.7 % late and 5.7 % slow on a lumped 103 fF, because OpenSTA integrates the current from the first sample, which it takes as 0 V.
     - Blocks correlation (a crash fails CI), and the CCS model handed to users is wrong
     - Every vector starts where the CLK ramp starts, when GCLK still stands at its rail, and every level of the driver model is one of its samples, with 60 samples in time before the first level and four more levels in the tail. Starting at CLK's 50 % crossing, as the review proposed, was not enough at 0.5 fF, where CLK's coupling has moved GCLK by about 1 % there. Every header carries ``voltage_map("VDD", V)`` beside the kit's supplies. ``ccs_ceff`` gate figures are read from the timing graph.
     - ``tests/ccs.test``: every vector of dlclkp_2's hot_low table carries the swing within 1 % (worst +0.45 %); ``ccs_ceff`` at a grid point agrees with the NLDM table within 0.13 % in delay and slew on both edges, with the load behind 1 ohm and 1 fF at the pin, because with no parasitics ``ccs_ceff`` gives the NLDM figures and never looks for VDD; without VDD the same run stops. ``report_dcalc`` under ``ccs_ceff`` still crashes ``sta`` 3.1 (listed case ``ccs-opensta-dcalc``). The figures are in the CCS report.

The region driver
-----------------

Row 12 of the review of the changed plan came with the pi model and is closed by the region driver, which also answers rows 18 and 19 of the review of the third change (not the project's rows 18 and 19 above). No reviewer has read the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - dlclkp_2 at hot_low drives 2 mm of minimum-width met1 with 12 flops at its end. A single ramp at the charge-matched Ceff of 96.3 fF gives a driver delay 10.5 % short of the real tree's, and a Thevenin driver fitted at Ceff read the driver pin 4.8 % slow rising and the far sinks 5.6 % slow falling on ``clk_tree_20``, because one resistance cannot give both the shielding and the gate's fast tail.
     - Blocks the mission (wire bound)
     - The driver modelled on its own CCS waveforms with one Ceff an early level and one a region, found again with a damping of one half, and the pin's piecewise-linear waveform through each sink's two poles in closed form.
     - Not met: one run of the chain bench on the unseen trees 20 to 32 gives at hot_low a driver worst of 1.003 (the H-tree ``clk_tree_32``) and a sink worst of 0.959, and at tt_025C_1v80 0.954 and 0.640 with ``clk_tree_31`` (300 um of li1) invalid after 100 steps. ``clk_tree_20`` reads 0.366 and 0.255 at hot_low (the trees report). Most of the H-tree's miss was the bench's: CLK fell 3.1 ns after it rose, while the pin was still 2.4 % short of the rail, so ngspice's falling reference was 21 ps early (591.0 ps from a settled pin, one-off decks). The bench now holds CLK high until the rising table's 99.9 % time at the net's total and checks the pin in the deck, and the driver's pi takes each sink's charge to the threshold. One run at hot_low of commit decbbd1 (hold to the 99.9 % time) gives on trees 20 to 32 a driver worst of 0.781 (``clk_tree_31``), a sink worst of 0.550 and no invalid net; the development li1 line ``clk_tree_17`` reads 1.597. A model-only check at tt_025C_1v80 settles ``clk_tree_31`` in 89 to 100 steps. The chain is no sign-off bench yet, because tt_025C_1v80 has not been run through ngspice with these changes (listed).
   * - 18
     - The tail regions' Ceff settles near the net's slow time constant over the driver's holding resistance, beyond the table's last load on a 400 um li1 line and on 3 mm of met1, so nets well inside ``max_capacitance`` would be refused.
     - Blocks a user
     - Above 80 % of the swing a duration past the last load is extended linearly from the two largest loads; the regions end at 99.5 % and the tail follows the slow pole of the driver's holding resistance into the pi; only nets past ``max_capacitance`` are refused. The development trees gain ``clk_tree_17`` (400 um of li1, 6 flops) and ``clk_tree_18`` (3 mm of met1, 12 flops).
     - ``tests/ceff.test``: the tail's durations are linear over the table's three largest loads within 1 % at three slews and both edges; the extension by hand; a net just under and just over ``max_capacitance``. The chain bench on ``clk_tree_18``: 0.579 and 0.229; on ``clk_tree_17``: a sink worst of 0.234 and a driver worst of 1.618 (the trees report).
   * - 19
     - A net with capacitance and no resistance is counted invalid, so the simplest net cannot pass through ``reduce``.
     - Blocks a user
     - A net with no resistance lumped: every Ceff its total (the region driver keeps it so), each sink the pin's waveform.
     - ``tests/ceff.test`` holds every Ceff of a lumped pi at its total. ``tests/spef.test`` takes a ``*CAP``-only net of three pins through ``ancor::reduce``: valid, every Ceff within 1e-9 of the total at both edges, each sink's delay the driver pin's, the pin's 50 % time within 0.1 ps of the table's at the total load, the reduced SPEF written with ``*C2_R1_C1 C 0 0`` and bare ``*RC`` lines that read back and that a fresh ``sta`` reads with no warning.


Constraints over every history
------------------------------

The Design review of the ANCOR plan (review of the fourth change) numbers the findings below 23, 24, 28 and 29. Rows 25 to 27 come with CI on two cores, the commands' input and correlation, and are not the project's rows 25 to 27. No reviewer has read the fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - A held start simulated in every trial: one reference and one trial of edfxtp_1's D setup fall at (0.1225, 0.1225) ns took 0.97, 1.97, 7.44 and 67.2 CPU-s with holds of 0, 10, 100 and 1,000 ns, so a 1 us third start on edfxtp_1's setups alone would cost about 6.8 CPU-hours.
     - Blows the corner budget and a session
     - The settling run simulates each side state's history and hold once and reads every node of the cell at the end. The held lanes start from those voltages with an ``.ic`` on every node and no ``uic``, in a circuit of their own beside the operating-point lanes, and a pass runs one circuit's lanes.
     - ``tests/history.test``: after a 100 ns hold the constraint from ``.ic`` holds 0.1 ps later and fails 0.1 ps earlier in hand-written decks with the hold in the run, at dfrtp_1's D setup fall (111.86 ps) and dlclkp_2's GATE setup fall (104.53 ps); one such search took 4 CPU-s against 29 CPU-s with the hold in every trial. Not run: the CPU of a whole rebuilt corner; the rebuild of hot_low with commit 5affbd1 was stopped part-way, and its three finished cells took 64.2, 31.9 and 20.6 CPU-min beside other work; in the rebuild of commit 7c9d934 the same cells' constraint tables took 54.8, 26.0 and 15.4 CPU-min at hot_low and 44.8, 24.4 and 11.0 at tt_025C_1v80 (the constraints report).
   * - 24
     - The settling probe at a table's geometric middle judges an interpolation: dfrtp_1's D setup fall read 110.76 ps there where a search gave 108.44 ps, so 2.3 ps of interpolation can hide a history effect or invent one.
     - Makes a delivered table wrong by the plan's own rule
     - The probe searches index points: the one nearest the middle of each axis and the one that the held start raised most, each side state, from both starts and after holds of 10 ns, 100 ns and 1 us, narrowed to 0.1 ps. A table kind that needs more than 0.5 ps takes that hold as a third start (``ancor::history::third``).
     - ``tests/settle.test``: made needs of 0.49 and 0.51 ps, the largest of three holds in every order, the larger of the two starts either way, and garbled, short and undecided records, a probe session with a missing or garbled result line among them. The probe on the eight constraint tables of the CI sample at hot_low (20 points, every search converged) found no hold needing more than 0.07 ps above the larger start (the constraints report). Not run: the other four cells, tt_025C_1v80 and a rebuilt full library (listed).
   * - 28
     - edfxtp_1's D setup fall at (0.1131, 0.09999) ns: the table gives 189.24 ps, and fresh searches give 179.87 ps from the operating point and 184.01 ps after the history, 5.23 ps pessimistic, because the second start raised the index points and not the interior.
     - Misses the 5 ps bound
     - Both starts are lanes of one session and a point's value is their larger, so refinement judges the function that is written. A held lane searches a check point wherever it raised an end of the check point's interval, and a skipped check point that becomes an index point is searched from it as well.
     - ``tests/history.test``: on a made table whose held start raises both ends and bends between them the check points are searched from both starts and the interval is split; one that raises neither end skips them and passes; a skipped check point taken as an index point is searched again, also where its key rounds its coordinate. A rebuild of hot_low with commit 5affbd1, stopped part-way, gives edfxtp_1's D setup fall 187.03 ps at the recorded point, where one-off searches give 183.92 ps after the history and 179.72 ps from the operating point (3.11 ps); that table is not delivered yet, because edfxtp_1's DE tables did not finish. The bench with seed 90211 on the three cells rebuilt with commit 7c9d934 (dfrtp_1, dlclkp_2, dlxtp_1) found at most 2.61 ps, and with the bench's own seed at most 3.64 ps (the constraints report). The full sign-off on rebuilt libraries is not run yet (listed).
   * - 29
     - edfxtp_1's DE setup fall at hot_low after the history, lane l2, at (0.0874, 0.0791) ns: the ends of the last bracket no longer fail and pass when run again (157.92 and 158.05 ps at review; 157.87 and 158.00 ps in a one-off session of commit 3e0ff29), so the search does not converge. A held lane's trial phase followed that of the held lane before it, which ran a 2 ns reference trial when idle, so the held state met its trial 3.12 ns after its ``.ic`` in some runs and 1.33 ns in others; the recheck above the bracket failed in a run of the long wait.
     - A delivered table that no bench can hold
     - A pass takes one turn: the main circuit's lanes, or one held lane with the rest of the held circuit put away, so every held state meets its trial at the same time after its ``.ic``. Every idle lane is put away.
     - ``tests/history.test``: the recorded search replayed through the planner, with the widening of the run that made the records, fails at the recheck that ran after the long wait, and a replay that meets a trial with no record fails; two held lanes of edfxtp_1's DE setup fall take turns, one a pass, each trial phase starting where the ``.ic`` does; turns go round among those waiting in both orders. The same one-off session after the fix converged at both recorded points (the held state storing 0 at 156.96 ps at (0.0874, 0.0791) ns). The bench with no undecided point on a rebuilt library is not run yet.


Refinement, the probe's scan and two cores
------------------------------------------

The Design review of the ANCOR plan (review of the fifth change) numbers the findings below 30 to 36. Row 35 was found by the project's own constraint bench before that review. Rows 33 to 35 are built, and rows 30 to 32 are budget and correlation rows whose runs come with the rebuild and with correlation.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - The CI budget's lines summed to exactly 100 CPU-min, with the unit tests (one stream) and the sdfxtp_1 fault's one session counted at half their time, so two cores would need about 63 min.
     - Blows the 60-minute two-core budget
     - CI's figures are taken on a quiet machine, single streams count at their full wall time, and the proof is a run of ``.ci/run`` on a clean clone pinned to two cores with nothing else on them.
     - The review's pinned run of commit 97aa3ee: green in 41.0 min and 73.8 CPU-min. The pinned run of commit 20118b6, with the refinement rules and rows 37 and 38: green in 51.5 min and 93.4 CPU-min (the constraints report, CI on two cores).
   * - 31
     - A sample that drops sdfxtp_1 at tt_025C_1v80 fails ``liberty`` there, because ``signoff`` judges every cell of ``[library]`` at every corner, and moves the tt median onto dfrtp_1 alone.
     - Makes CI fail or skews a gate
     - Every listed cell stays at both corners. The sample shrinks first by its tt constraint tables and benches (rows with ``corners = ["hot_low"]``), then by the chain bench's trees.
     - No shrink is needed while the pinned run ends under 50 min.
   * - 32
     - Correlation in CI on ``designs/clock_gating.v``, whose sdlclkp_4, edfxtp_1 and dlxtp_1 have no Liberty in CI's build.
     - A check that cannot run
     - CI correlates ``designs/clock_gating_sample.v`` (dlclkp_2 driving dfrtp_1 and sdfxtp_1), and the full design runs in the full sign-off.
     - Comes with correlation (listed).
   * - 33
     - A probe search whose re-run 0.1 ps outside flips, scanned with its re-runs left out, can be decided at 275.50 ps while 276.05 ps is known to fail. A scan whose top trial fails has no pass above its value, and a point with one scanned search compares a pessimistic end with plain bracket ends.
     - Can hide a needed third start, or ask for one that is not needed
     - Every trial of a search counts. The scan steps up in 0.05 ps from 0.3 ps below the last bracket until 0.3 ps of passes stand above the highest failure, at most 40 steps, and writes that failure plus 0.05 ps. It is decided when no failure lies more than 0.25 ps above the lowest pass. When one search at a point is scanned, every search there is.
     - ``tests/bisect.test``: interleaves of 0.20 ps (decided at the highest failure plus 0.05 ps) and 0.30 ps (undecided), 0.24 and 0.26 ps, a failing top trial that extends the scan, 40 steps without 0.3 ps of passes, each in both orders of offset, a garbled record, the scan's offsets and two passes of one scan, and one scanned search making every search at its point scanned, finished or not. The probe on dlclkp_2's CLK low pulse at hot_low (commit ca41748) decided the recorded point at 275.60 ps for all five searches.
   * - 34
     - The check points lie on index lines, so a cell's middle is never judged: with a curvature of 11.25 ps along each axis every check passes at 2.5 ps while the middle misses by 5.63 ps.
     - Lets a table miss the 5 ps bound with every check passing
     - A cell is also split, along the axis of its larger miss, where 9/8 of the sum of its edges' largest misses exceeds three quarters of the bound, from check points already simulated. At the last level a cell is split no more, and the table is left out where the predicted middle miss passes the bound.
     - ``tests/grid.test``: that table split once, and left with one axis curved; unequal curvatures split the larger axis in both orders; a delay table at 3.76 % split and at 3.74 % not; at the last level 5.06 ps left out and 4.94 ps kept; a 1-D table untouched; the predicted miss named. On the CI sample the rule changed 10 tables by at most 2.39 ps (constraints) and 7.71 ps (2.3 % of a delay), and left none out.
   * - 35
     - An index line added by a later level is checked only across the intervals that its own level split: edfxtp_1's D hold fall at hot_low kept its D slew interval 0.01 to 0.5 ns, checked only on the first level's CLK slew lines, and the constraint bench found it 5.69 ps above fresh searches.
     - Misses the 5 ps bound
     - The plan keeps the check points of every interval at every level, so every new index line is checked across every interval of the other axis. The refinement's code is part of every table's cache key.
     - ``tests/grid.test`` ``refinement-new-lines-checked`` in both axis orders, no longer a listed miss; ``tests/cache.test`` moves a delay table's key with the refinement's code. The rebuild's constraint bench is not run yet (listed).
   * - 36
     - No table of the latch is built in CI, so its setup_falling reference keyed by the D slew and its loss-only hold criterion would reach the main line untried between rebuilds.
     - None in the project; the plan did not say so
     - The plan's CI sample names the unit tests that run them.
     - ``tests/bisect.test`` (two latch setup points at D slews of 0.01 and 1.5 ns take two reference trials) and ``tests/latch.test`` (dlxtp_1's setup and hold trials from standalone decks at hot_low).
   * - 37
     - dfrtp_1's removal, hot_low, (1.278, 1.278) ns: 687.4 ps needed after a RESET_B edge, 670.8 ps written; no history in its testbench.
     - Optimistic past 5 ps
     - Histories set Q, then assert RESET_B by an edge.
     - Bench row, ``held-ic-removal``.
   * - 38
     - dlclkp_2's CLK low pulse, hot_low, 1.375 ns: GCLK's own fall read as disturbance, 953.5 ps written, 643.9 ps suffice; enable held high untried.
     - Pessimistic 60 times the bound
     - GATE=0 judged from CLK's rising crossing; enable held high added.
     - ``tests/gate_pulse.test``
