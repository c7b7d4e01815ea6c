Design review
=============

This table holds the findings on the plan of bitcalm-regs, each with its failing case, its fix and the test or run that covers it. Findings R1 to R13 come from the first review of the plan, R14 and R15 from the reviews of the first two changes made to it, and R16, R17 and R19 to R23 from the review after the first cells were drawn, which this project's copy of the table carries as far as its work has reached. Findings R24 to R31 come from the review of the redraw of bcr_dffcg_1 with the conditional keeper. Cases S1 to S3 come from the second review of the plan, which read the plan and the specification and simulated nothing.

At present the layout generator and bcr_einvp_1, bcr_mux2_1, bcr_dfftg_1 and bcr_dffcg_1 through the drawn checks (drc, abutment, lvs, pex, lef, original) and ``logic`` at tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60 exist. The four cells are characterised at those corners, the block cfgreg16 is mapped, placed, routed and simulated with them, and the clock-energy and hazard benches run at every corner. The covering tests and runs that remain are those of the kit comparison and the family stage, and the hazard bench's open conditions (R28, R29). The Exists column says which part of the order of work brings each one that is missing.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 26 17 14

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Exists
   * - R1
     - high
     - With ``if (shift) q <= {q[14:0], sin}``, Yosys folds each hold mux into ``$_DFFE_PP_``, so the ``$_MUX_`` techmap finds nothing and ``dfflibmap`` maps every register onto the smaller flop. The block then holds no bcr_dffcg_1 or bcr_mux2_1, and ``routed`` fails.
     - ``dfflegalize -cell $_DFF_P_ 01`` runs first, then the ``$_MUX_`` and ``$_TBUF_`` techmap, then ``dfflibmap -dont_use`` per register module.
     - The mapping-count test, which fails when a library cell is missing.
     - Yes for the central stage. ``block/synth.tcl`` runs ``dfflegalize`` first, and ``tests/test_block.py`` maps the block onto the committed Liberty and finds 16 bcr_dffcg_1, 16 bcr_mux2_1, 3 bcr_dfftg_1 and 16 bcr_einvp_1. With bcr_dffcg_1 or bcr_mux2_1 left out of a copy of the Liberty the mapping fails. The routed block passes ``signoff run --only routed``. The family cells follow with their stage.
   * - R2
     - high
     - A master built from a TG, an inverter and a feedback TG to the same node has one inversion in its loop, so ``m1`` settles at the trip point when CLK rises. The slave, the gated core and the latch had the same loop.
     - Every storage loop is an inverter and a clocked inverter, and each output inverter is driven from a named node.
     - ``signoff`` ``logic`` on every sequential cell at every corner.
     - In part. ``logic`` passes on the extracted bcr_dfftg_1 and bcr_dffcg_1 at all three corners. bcr_dlatch_1 follows with the family stage.
   * - R3
     - medium
     - At ss with Q = 0, a D pulse that starts while CLK is high and ends 20 ps before the rising edge leaves the master at 1, so Q rises at an edge where D equals Q. Any flop does this, yet it counted as a false edge.
     - A case whose D moves inside the Liberty setup and hold window is excused from both counts and reported as ``window_cases``.
     - A classifier test on a hand-built waveform with a late pulse inside the window.
     - Yes. ``test_a_late_pulse_inside_the_window_is_a_window_case`` in ``tests/test_hazard.py`` holds it. The window always reaches 1 ps past the edge, because with a negative hold the cell keeps the old value for a D edge just before the clock, which the ideal flop would take; the hazard bench found such cases at every corner. The bench counts 479 to 564 window cases a corner.
   * - R4
     - medium
     - The cut-Q fault runs the hazard bench on the patched layout, but an unlabelled ``ckg`` cannot be probed, so the run crashes instead of failing. Without a ``build``, the judged copy also kept the unpatched GDS.
     - The generator places plain labels on ``ckg``, ``ckgb``, ``eq`` and ``x``, and every ``[[fault]]`` entry has a ``build`` that regenerates the patched cell.
     - A test that the ``.mag`` carries the labels, and ``signoff run --only faults``.
     - In part. ``test_dffcg_1_carries_plain_labels_on_its_inner_clock_nets`` checks the four labels in the generated ``.mag``, and ``signoff run --only faults`` rebuilds and rejects the ckg contact fault through its ``build``. The cut-Q fault's hazard entry rebuilds the cell, runs the hazard bench on it, which probes ``ckg``, at all three corners and is caught on ``spec:hazard_missing_edges`` with 866 to 1358 missing edges a corner, against none on the drawn cell.
   * - R5
     - medium
     - The family block gave bcr_mux2i_1 no role and nothing mapped ``$_NMUX_``, so ``routed`` fails once bcr_mux2i_1 is in the library.
     - bcr_mux2i_1 is the inverting readback source select, and the techmap maps ``$_NMUX_``.
     - The mapping-count test over all nine cells.
     - Not yet, with the family stage.
   * - R6
     - high
     - Nine cells at two corners, with 14-step bisection at every setup and hold point, take about 2,390 core-seconds. That is 20 minutes on two cores against a 15-minute line, and CI reaches about 63 minutes.
     - Each bisection after the first starts from its neighbour's answer ±32 ps in 6 steps (about 14 minutes for nine cells), and each stage is timed on two cores. S1 reopens this budget.
     - ``reports/ci_times.md`` from a measured run on this machine and on two cores.
     - In part. The measured run covers every stage built so far, the block and both benches included. On two cores the characterisation of the four central cells takes 28.4 minutes against its line of 12, and the whole run 65.6 minutes against 60, over its line (``reports/ci_times.md``, on an Intel Xeon; the same stages without the capture-of-0 width searches took 48.7 minutes on 2026-12-20). The clock-energy bench takes 111 to 151 s a corner and the hazard bench 206 to 306 s, over its 4 minutes at every corner of the studies stage and at two corners of the two-core sign-off.
   * - R7
     - high
     - With D equal to Q, the CLK energy of bcr_dffcg_1 is a rise of about −2 fJ and a fall of about +2 fJ beside 0.15 fJ of leakage per 10 ns at ss. Liberty and a second simulation can then differ in sign, and no factor of 1.35 makes them agree.
     - The energy follows the sign-off's definition and is tried against ``arcs`` on the first flop. If the sign-off cannot judge it, a ``tool:`` row and an own check against a second simulation stand in. No device is resized for it.
     - ``signoff run --only arcs`` on bcr_dffcg_1, and ``tests/test_char_decks.py``.
     - In part. The Liberty carries the CLK energy with D equal to Q as the sign-off defines it: a rise of −2.1 fJ and a fall of +2.1 fJ at tt_025C_1v80. ``signoff run --only arcs`` passes the item at all three corners, with a sum of 0.023 fJ in Liberty against 0.148 fJ in its own run at tt_025C_1v80, so its bound cannot hold a figure this near zero. The item stands under the ``tool:`` row ``own:arcs:bcr_dffcg_1/energy/CLK``, and a hand-built deck (``tests/cases/char/dffcg_clock_energy.sp``) holds each edge's energy at tt_025C_1v80 within 10%. No device was resized.
   * - R8
     - medium
     - 64 steps over 10 ns are 156 ps apart, wider than the whole tt setup of the kit flop (51 to 103 ps). A setup 150 ps too optimistic, or a hazard 50 to 100 ps wide at a CLK edge, can pass unseen.
     - The fine sweep steps 5 ps across ±300 ps of each CLK edge and across the Liberty window limits, and the bench runs at least 256 cases.
     - The ``cases`` row of the hazard bench.
     - Yes. The bench runs 1842 to 1884 cases a corner, with 5 ps steps within 50 ps of the edge and of the window limits. On the Liberty as first written, 20 of those points a little ahead of the setup limit missed their capture, up to 25 ps ahead of it, so the sweep found setup entries that were optimistic by that much. The characteriser now writes setup and hold 5% wider, and the bench finds no missing edge at any corner.
   * - R9
     - medium
     - A stretch bound of 0.5 on clock-supply energy against dfxtp_1 cannot be met. The two CLK devices at their least widths load 0.87 fF, and with the 0.46 fF of wiring on the kit pin the ratio is 0.74.
     - The bound is 0.7, which needs CLK wiring under about 0.4 fF, with the arithmetic in the architecture, section Sign-off. Devices are not shrunk for it.
     - The ``gated_over_kit_a0p1`` figure of the clock-energy bench.
     - Yes. The clock-energy bench prints ``gated_over_kit_a0p1`` at 0.671, 0.661 and 0.659 at tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60, and ``signoff run --only spec`` reports the stretch row met at every corner. The CLK pins take 1.34 fF against 2.04 fF for dfxtp_1 at tt, charge over swing on a rising edge with D equal to Q. The redrawn bcr_dffcg_1 has 0.46 fF of CLK wiring, the sum of the coupling capacitors on CLK in its extracted netlist.
   * - R10
     - medium
     - The first order of work put about a dozen deliverables into its first step, and two other steps each held far more than three hours of work.
     - The order has twenty-one steps of one deliverable each, and each ends on named ``signoff run --only`` items or a pytest pass.
     - The order of work as issues.
     - Yes.
   * - R11
     - high
     - With ``eq`` tied low the clock is never gated, yet the CLK pin of bcr_dffcg_1 still loads two gates against six for bcr_dfftg_1, so a clock-supply ratio passes max 0.99 with the gating broken.
     - The binding row is the clock energy ``eclk + epwr``, and a planted fault that ties ``eq`` low must fail it.
     - The ``[[fault]]`` ``dffcg_eq_low`` on ``spec:clock_energy_gated_vs_tg``.
     - Yes. ``tests/faults/dffcg_eq_low.patch`` ties the eq gate to VGND in the layout generator, and ``signoff run --only faults`` catches it on ``spec:clock_energy_gated_vs_tg`` with ratios of 1.45 to 1.49 at the three corners, while the clock-supply ratio of the same runs stays at 0.22 to 0.23.
   * - R12
     - medium
     - With CLK stopped low and D equal to Q, nothing drives ``ckg``, which drifts to its DC level (0.89 V at tt, 0.75 V at ss) within milliseconds and leaves master and slave half open. A power-up before the clock starts ends in the same state.
     - A keeper from ``ckgb`` back to ``ckg``, now the conditional keeper of R16. A static NOR was rejected because it captures while CLK is low when D returns to Q.
     - The stopped-clock and power-up cases of the hazard bench, and ``logic``.
     - In part. The conditional keeper is drawn and ``logic`` passes on the extracted cell at all three corners. ``tests/cases/dffcg_extracted/stopped.sp`` and ``powerup.sp`` ran both cases on the extracted cell at all three corners (``reports/dffcg_review.md``): stopped low or high for 1 us, ``ckg`` holds VGND and Q holds. The hazard bench runs both stopped-clock cases and power-up at every pair of slews and corner, and none gives a false or missing edge.
   * - R13
     - medium
     - On bcr_einvp_1 with A = 0 and TE falling, Z floats at VDD on a capacitive load and moves 35 mV in 1 us. A 50% disable crossing never comes, so every disable run fails and the tri-state cells get no Liberty.
     - The disable time is the time for Z to move 10% of VDD with 10 kΩ to the opposite rail, tried against ``arcs`` on bcr_einvp_1 before the family cells.
     - ``signoff run --only arcs`` on bcr_einvp_1, and ``tests/test_char_decks.py``.
     - In part. The tables carry this definition, but ``signoff run --only arcs`` notes that it does not simulate ``three_state_disable`` entries, so the sign-off cannot judge it. The item stands under the ``tool:`` row ``own:arcs:three_state_disable``, and a hand-built deck (``tests/cases/char/einvp_disable.sp``) measures both disable times at one grid point (slew 0.0531 ns, 4.6 fF) as two absolute crossing times. At tt_025C_1v80 it gives 100.0 and 1.8 ps against 100.1 and 1.7 ps in the tables, and the test holds them within 5% or 2 ps.
   * - R14
     - medium
     - With the enable devices next to Z, the two enable gates of bcr_einvp_1, which carry TE and its complement, meet the same Z contact column. The n and p diffusions of the 0.65 and 1.0 um stack leave 0.6 um between them, and two poly routes side by side need 0.66 um, so the cell needs six or seven sites against the kit's five.
     - The enable devices sit next to the rails and the A devices next to Z, as in the kit's einvp_1. The cell fits five sites. A disabled output then presents the A drains and one middle node (section Stack order of bcr_einvp_1). bcr_ebufn_1 and bcr_mux2i_1 use the same order, unless their own layout review decides otherwise.
     - The ngspice decks in ``tests/cases/einvp_order``, run from the repository root after ``make`` with ``python -m bitcalm.studies.decks`` and ``PDK_ROOT`` set.
     - Yes. The conditions on characterisation and the datasheet wait for those parts.
   * - R15
     - high
     - The planned bcr_dffcg_1, with a 0.42 um ``eq`` PMOS and a 1.0 um keeper inverter, never captures: the keeper NMOS holds ``ckg`` near 0.3 V at tt and ss against the two series PMOS. A keeper long enough to lose (2.5 um) puts 2.1 um² of gate on ``ckgb``, which then lags ``ckg`` by 0.7 to 0.86 ns on the extracted cell at ss, sets a 2.4 ns setup, and leaves a full Q pulse inside the hold window.
     - The ``eq`` PMOS is 0.84 um. The keeper is split: 0.42 by 0.15 um switches on ``ckgb`` in series with 0.42 by 2.5 um devices whose gates are tied to the opposite rails. The comparator takes Q (a NAND2 and an OAI21) instead of ``s1`` and ``s2``. Section Clock gate of bcr_dffcg_1 gives the review and its conditions.
     - ``logic`` on the extracted cell at tt and ss, and the decks in ``tests/cases/dffcg_review`` on the extracted cell, run from the repository root after ``make``.
     - Yes for the first drawn cell, whose figures ``reports/dffcg_review.md`` keeps. The split keeper has since been replaced by the conditional keeper (R16). The conditions on the hazard bench wait for it.

   * - R16
     - high
     - At ss, 1.6 V and −40 C (the kit's ss_n40C_1v60 corner) the always-on keeper of the first drawn bcr_dffcg_1 beats the two series hvt PMOS, ``ckg`` never rises and Q never takes D. ``signoff run --only logic`` with that corner: 26 of 48 steps differ. Neither corner locked before went below 25 C.
     - The lock adds the corner ss_n40C_1v60. The keeper becomes conditional: its NMOS on ``ckgb`` reaches VGND through an NMOS on ``eq`` (MNE), its PMOS on ``ckgb`` is sourced from ``x``, every keeper device is of least size and the 2.5 um devices go.
     - ``logic`` on bcr_dffcg_1 at all three corners.
     - Yes. ``signoff run --only logic`` passes every cell at all three corners, and the pending row for the cold corner is dropped. The review cases of ``tests/cases/dffcg_extracted`` capture at ss_n40C_1v60 in every deck (``reports/dffcg_review.md``).
   * - R17
     - high
     - On the extracted first drawn cell at tt, 200 cycles at 10 ns, a data change cost about 160 fJ against 40 fJ for bcr_dfftg_1 and 43 fJ for dfxtp_1, so the gated flop cost more than dfxtp_1 above an activity of about 0.38. The keeper contest during the slow rise of ``ckg`` was held to be most of it.
     - The conditional keeper. A stretch row bounds the clock energy against dfxtp_1 at activity 0.5.
     - The clock-energy bench at activity 0.5.
     - Yes. The clock-energy bench (200 cycles, kit clkbuf_1 drivers) prints ``total_gated_over_kit_a0p5`` at 0.979, 0.959 and 0.966 at tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60, so the stretch row is met at every corner by 2 to 4%. A data change costs bcr_dffcg_1 128.7 fJ at tt against 41.3 fJ for dfxtp_1 and 39.6 fJ for bcr_dfftg_1, and the cell costs more than dfxtp_1 above an activity of 0.52 to 0.53 (extrapolated past 0.5) and more than bcr_dfftg_1 above 0.42 to 0.44. The contest is gone, but most of the cost stays (R27).
   * - R19
     - high
     - The hazard bench as first planned is about 2,560 cases a corner, and a warm setup and hold search of ±32 ps rarely holds, because 23 of 24 neighbouring kit setup values differ by more, so CI reaches about 90 minutes.
     - The bracket widens only its failing side and falls back to a cold search of the whole range after two doublings, and a range with no answer fails the run. The hazard sweep is narrowed, and each bench is timed at one corner with a budget a corner.
     - ``tests/test_char_search.py``, and ``reports/ci_times.md`` for each bench and corner.
     - In part. ``bitcalm.char.search`` is built and tested, and the setup, hold and pulse-width tables of both flops come from it. On the flops the searches took 166 to 176 trials for the nine setup or hold points of a cell at a corner and 53 for the three pulse-width points that capture 1, with 28 to 41 more for those that capture 0, about 19 a point with both edges in step, in the run that wrote the committed Liberty. The hazard bench runs 1842 to 1884 cases a corner in four ngspice runs, about 51 s each on an idle core, and a corner took 206 to 306 s in the CI runs of ``reports/ci_times.md``.
   * - R20
     - high
     - The kit's ss Liberty files index slew from 0.01 to 5 ns, and load grids differ by cell and corner, so taking the kit's grids gave a hazard slew of 5 ns (longer than the half period) and a reference point that differs from cell to cell.
     - One grid by value at every corner: the kit's tt slews, the nearest hd cell's tt loads and constraint slews of 0.01, 0.5 and 1.5 ns. The reference point is 0.0531 ns and 3.5 fF, and the kit is read by interpolation.
     - The characteriser's grid tests (``tests/test_char_grid.py``, ``tests/test_char_kit.py``) and the kit comparison's own check.
     - In part. The delay grids and the constraint slews are built and tested, and the loads are read from the kit's tt Liberty of the nearest hd cell (dfxtp_1's for both flops). The kit comparison is not built yet.
   * - R21
     - medium
     - A CLK low phase of 880 ps (ss, −40 C, schematic) lifts ``ckg`` to 1.21 V and Q does not take D, while 900 ps captures. The low-phase-width group counted this as a missing edge with D far outside the window.
     - Cases below the corner's Liberty minimum low pulse width are excused from the missing-edge count but still count false edges and runts, and a test holds that Liberty figure above the simulated threshold.
     - The hazard bench's low-phase group and its classifier test.
     - In part. The Liberty holds the least CLK low pulse of bcr_dffcg_1 at each corner and CLK slew, found with the 10% criterion of setup and hold, and ``tests/test_char_decks.py`` shows that a low pulse of that width captures at each of the three slews at every corner (``tests/cases/char/dffcg_low_pulse.sp``). The hazard bench's low-phase width group excuses 58 to 117 missed captures a corner below that width, and none above it misses; ``test_the_least_low_pulse_just_inside_and_just_past`` holds the classifier's rule. On the extracted redrawn cell (``tests/cases/dffcg_extracted/slowclk.sp``) the least low phase that captures is 950 / 1000 ps at ss_n40C_1v60 and 750 / 800 ps at ss_100C_1v60 with a 0.1 ns CLK fall, 1750 / 1800 ps at ss_n40C_1v60 with a 1.5 ns fall, and no width gives a false edge or a runt.
   * - R22
     - medium
     - With the conditional keeper, a 650 ps D pulse in the low phase latches ``ckg`` high until the next rising edge, and power-up with CLK low can settle with ``ckg`` high, both correctly, yet the glitch row read them as 50 to 100% excursions.
     - A gated cycle is a CLK low phase after the first rising edge with D equal to Q throughout. High-phase pulses stay in.
     - The classifier test on hand-built waveforms.
     - Yes. The classifier tests on hand-built waveforms hold the rule: ``ckg`` before the first edge and in a low phase where D moves is not counted, and after a high-phase pulse it is. The bench's ``ckg_glitch_pct`` is 42.7 to 55.9% at the three corners, all from high-phase D pulses with a 1.5 ns D slew that end 0.2 or 0.3 ns before CLK falls, so that D is still part-way down in the low phase. That row stays open. Every gated low phase with a 0.01 ns D slew stays below 4.2% of VDD, and all those over 30% follow a 1.5 ns D slew. A hand-built deck gives 43.9% for the highest case at tt, against 42.7% from the bench.
   * - R23
     - low
     - The bcr_einvp_1 disable time measured as a 10% move can come out negative, because Z moves before TE crosses 50%, and a simulation that checks the internal bus for z at all times then fails at each ``rsel`` change on a correct netlist.
     - The tables carry the measured value, nothing downstream depends on the disable being positive, and the block testbench checks the bus at a strobe before each clk edge.
     - ``tests/test_char_verilog.py`` and the block testbench.
     - Yes. At tt_025C_1v80 the extracted cell's 0 to Z time is negative at 26 of the 49 grid points, from −1.3 ps to −623 ps at 1.5 ns of slew and the least load, and −0.5 ps at the reference point. The tables keep these values. ``python -m bitcalm.char.verilog`` writes a negative path delay as 0 and says so, which a test holds. The block testbench (``tests/block/cfgreg16_tb.v``) compares ``rdata`` at a strobe 1 ns before each rising clk edge, and passes on the routed netlist.
   * - R24
     - high
     - CLK fall to ``ckg`` at 90% is over the 1 ns goal at ss. Schematic with wiring estimates: 1.40 / 1.49 ns at ss_n40C_1v60. Extracted redrawn cell (``capture.sp``): 1.17 / 1.08 ns at ss_n40C_1v60 and 1.01 / 0.93 ns at ss_100C_1v60, D rose / fell while CLK was high. Setup, which follows the same rise, is 1.03 / 1.21 ns at ss_n40C_1v60 (``setup.sp``), also over its 1 ns goal.
     - The reviewer proposed MPG at 0.84 um and MPE at 1.26 um (0.83 / 0.88 ns on the schematic). Not taken in this change: MPG is on the CLK pin, and the trade against the clock energy that the specification binds waits for the clock-energy bench.
     - ``capture.sp`` and ``setup.sp`` on the extracted cell; the characteriser's setup search.
     - Measured and missed; the goal stands open.
   * - R25
     - high
     - CLK to Q falling is 2.2 to 2.4 times that of bcr_dfftg_1 on the extracted redrawn cell (1007 against 417 ps at ss_n40C_1v60, ``capture.sp``), against a goal of 1.5 times. The slave's NMOS pass device and its feedback PMOS sit on ``ckgb``, two stages behind CLK. No ``ckgb`` inverter size in the review's study got below 1.95 times.
     - The reviewer proposed MNTS and MPFSC on CLK, which gives 1.09 to 1.10 times on the schematic and puts two more gates on the CLK pin. Not taken in this change, for the same reason as R24; the rising figure, 1.23 to 1.29 times, meets the goal.
     - ``capture.sp`` on the extracted cell and the kit comparison's delay ratio.
     - Measured and missed; the goal stands open.
   * - R26
     - medium
     - The review found no hold race with the least-size ``ckgb`` inverter on the schematic, and a candidate with the slave on CLK gave a 13.8% runt 30 ps before the edge.
     - The inverter stays at least size, subject to the extracted cell.
     - ``dreturn.sp`` on the extracted cell and the hazard bench's fine sweep.
     - Yes. On the extracted redrawn cell Q crosses VDD/2 at most once in every D-return run at all three corners, and moves at most 44 mV without a capture; ``ckgb`` lags ``ckg`` by 305 to 360 ps at ss_n40C_1v60.
   * - R27
     - high
     - The energy per data change is 3.1 times that of dfxtp_1 on the schematic with estimates and 2.79 times on the extracted redrawn cell, against a goal of 1.5 times. Each data change carries a full cycle of ``ckg``, ``ckgb``, ``x`` and the comparator, which the two reference flops count in their cycle with D equal to Q. The schematic with only its own wiring figures is still about twice dfxtp_1, so no sizing in the review meets the goal.
     - The reviewer asked for the goal to be restated, for example as the activity at which the cell costs as much as dfxtp_1 (0.52 to 0.54 on the extracted cell), or as the stretch row at activity 0.5, which the extracted figures meet by arithmetic (about 0.97 times dfxtp_1 at tt).
     - The clock-energy bench at activities 0.1 and 0.5 (R17).
     - Measured and missed; the goal is for the specification's owner to restate. The clock-energy bench gives 128.7 fJ per data change at tt against 41.3 fJ for dfxtp_1, 3.1 times, and 3.1 and 3.0 times at the two ss corners, with the cost of a change taken from activities 0 and 0.5. The stretch row at activity 0.5 is met (R17).
   * - R28
     - medium
     - At ss_n40C_1v60 a low-phase D pulse within a picosecond of a critical width (725.620 ps for Q = 0, 897.917 ps for Q = 1 on the schematic), with CLK then held low, keeps ``ckg`` between VDD/4 and 3VDD/4 for 10 to 32 ns, because the keeper loop's time constant there is 5 to 9 ns. Master and slave are then both partly open and the ``ckgb`` inverter conducts. Q moved by at most 47 mV. On the extracted cell one cut-rise run at ss_n40C_1v60 left ``ckg`` at 0.54 V at the next edge with Q right.
     - Accepted as harmless to Q. The architecture should say that ``ckg`` may stay between the rails for tens of ns after such a pulse; a stronger loop (wider MPK and ``ckgb`` inverter PMOS) would shorten it.
     - The hazard bench's low-phase group, with a bisection of the pulse width at ss_n40C_1v60.
     - In part. The low-phase group runs pulses of 0.6, 0.65, 0.7, 0.75, 0.8 and 0.9 ns about the critical widths, with no false or missing edge at any corner. The bench does not bisect the width, so ``ckg`` left between the rails is not looked for; ``tests/cases/dffcg_keeper_review/hang.sp`` holds the bisection on the schematic.
   * - R29
     - medium
     - A CLK high phase of 250 ps (Q rising) or 350 ps (Q falling) at both ss corners misses the capture without a runt, while 300 / 400 ps capture (schematic). The plan names only a minimum low pulse.
     - The flop characterisation writes the minimum high pulse to Liberty too, and the hazard bench gets a high-phase width group.
     - The characteriser's pulse-width search and the hazard bench.
     - In part. The Liberty carries the minimum high pulse (``min_pulse_width`` rise constraint). The hazard bench has no high-phase width group yet.
   * - R30
     - low
     - In the low-phase D-pulse cases the storage nodes move by 80 to 110 mV (``m1``) and up to 160 mV (``s1``), against "under 3 mV" in the architecture, and ``m1`` swings rail to rail when a pulse latches ``ckg``. Q held in all 354 cases, moving at most 50 mV.
     - The architecture text should be corrected, and the hazard bench's low-phase group judged by Q at 10% of VDD, not by storage-node millivolts.
     - The hazard bench's low-phase group and its classifier test.
     - In part. The bench judges every group by Q crossing VDD/2 and by runts past 10% of VDD, not by storage nodes, and ``test_a_runt_just_inside_and_just_past_the_level`` holds the level. The architecture text is not corrected here.
   * - R31
     - low
     - The gated flop's D pin takes 12.4 to 15.9 fJ per data change against 3.3 to 4.3 fJ for dfxtp_1 (schematic), because D drives the input inverter, the NAND2 and the OAI21 and couples to ``ckg`` and ``ckgb``. The energy rows do not count the D source.
     - State the D load in the kit comparison and the datasheet.
     - The kit comparison and the datasheet.
     - In part. The clock-energy bench prints the D-driver energy of each flop beside its clock energy, a kit buf_1 driving D: 9.3 fJ per data change for bcr_dffcg_1 at tt against 3.1 fJ for dfxtp_1 and 2.7 fJ for bcr_dfftg_1 (README, section Clock-energy study). The kit comparison and the datasheet are not built yet.
   * - R32
     - high
     - A CLK high pulse of the Liberty's least width missed D = 0 at every corner, because the width search captured D = 1 alone.
     - Search both captures and keep the larger.
     - ``tests/cases/char/dffcg_pulse_width.sp`` at every corner.
     - Yes.

Rules for parts not yet built
-----------------------------

The second review of the plan found the following cases. Each holds for the plan as written, so the part that it concerns must follow the rule given here when it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 32 20

   * - ID
     - Case
     - Holds
     - Rule
     - Status
   * - S1
     - Setup and hold bisection after the first point searches only the neighbour's answer ±32 ps in 6 steps. Neighbours on the 3 by 3 grid (slews 0.01 to 1.5 ns) can differ by far more. When the true value lies outside the window, every trial fails or every trial passes, and the search returns a window edge (232 ps where the setup is 320 ps, 88 ps optimistic). The next point then starts from that wrong value. Hold fails the same way.
     - yes
     - Both ends of each warm bracket must be simulated first, and the bracket doubled until one end passes and the other fails. A run that finds no bracket within the search range must fail. The characterisation time budget must be recounted with this search.
     - Not built yet. Kept open by ``bitcalm:liberty`` and ``bitcalm:arcs``.
   * - S2
     - The hazard bench names no D or CLK slew, so fast edges can pass every row while the cell fails inside its Liberty slew range. With Q = 0, D rising while CLK is high and CLK falling at the 1.5 ns Liberty maximum slew, the two series PMOS turn on slowly and ``ckg`` creeps up. The master conducts once ``ckg`` passes the NMOS threshold, while the slave stays open until ``ckg`` trips the ``ckgb`` inverter. If D passes both latches, Q rises on the falling edge. Then ``eq`` goes high, the pull-up is cut and the keeper returns ``ckg`` low, which completes a false capture.
     - yes
     - Every hazard group must run at the least and greatest Liberty slews of D and CLK in all four combinations. The CLK low-phase pulse width must be swept through the point where ``ckg`` just switches. Failures count in the existing ``false_edges`` and ``missing_edges`` rows.
     - Built. Every group of the hazard bench runs at CLK and D slews of 0.01 and 1.5 ns in all four pairs, and the low-phase width group sweeps 0.2 to 3.0 ns. No pair gives a false edge at any corner; the missing edges and the ``ckg`` peak keep ``bitcalm:spec:hazard_missing_edges`` and ``bitcalm:spec:hazard_ckg_glitch`` open. One earlier run on the extracted bcr_dffcg_1 did not show the false capture: with a 1.5 ns CLK fall, and with a 1.5 ns D edge in the low phase, Q stayed below 3.3 mV until the next rising edge at ss and tt (``tests/cases/dffcg_slow_clock_fall_ss.sp`` and ``_tt.sp``). Only the fast D edge with a slow CLK and the slow D with a slow CLK were run, at one low-phase width and one load, so the bench's sweep is still needed.
   * - S3
     - In the family block the bcr_ebufn_1 output drivers, enabled by the registered ``roe``, follow the internal readback bus. If the sixteen bcr_einvp_1 enables also include ``roe``, all sixteen are off while ``roe`` is low. The four internal bus nets then float into the bcr_ebufn_1 input inverters, settle near mid-supply and draw static current whenever readback is off, which is nearly always. Logic simulation still sees ``rdata`` as Z and passes, and the energy rows test single flops only.
     - yes. ``tests/cases/floating_bus.sp`` (tt_025C_1v80, 20 ms) puts four disabled extracted bcr_einvp_1 on one net into a kit inv_1. The net settles at 0.89 V within 1 ms and the supply draws 3.9 uA (4.1 uA in the deck's first run, which took ngspice's default of 27 C).
     - In the family stage the bcr_einvp_1 enables must decode the registered ``rsel`` alone, so exactly one driver per internal bit is always on. Only bcr_ebufn_1 may use ``roe``. The block testbench must check that the internal bus is never Z.
     - Not built yet. Kept open by ``plan:cell:bcr_ebufn_1`` and ``plan:block:cfgreg16_mapping``.

Stack order of bcr_einvp_1
--------------------------

The planned stack put the enable devices next to Z, so that a disabled output would present only their drains. That order does not fit five sites (R14), and the cell is drawn with the enable devices next to the rails. The order was reviewed against the planned one by simulation at tt, 1.8 V, 25 C, with 100 ps input ramps and a 5 fF load, on schematic netlists of both orders and on the extracted cell. The decks are in ``tests/cases/einvp_order``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Planned order
     - Drawn order, schematic
     - Drawn order, extracted
   * - Z capacitance of a disabled driver, full swing, A=0 / A=1 (fF)
     - 0.99 / 0.99
     - 2.26 / 2.09
     - 2.68 / 2.52
   * - One enabled driver: A to Z fall / rise (ps), energy (fJ)
     - 71 / 168, 28.4
     - 60 / 128, 21.4
     - 63 / 136, 23.0
   * - Bus bit with three disabled drivers, A=1: fall / rise (ps), energy (fJ)
     - 88 / 213, 38.1
     - 77 / 254, 42.3
     - 88 / 284, 48.3
   * - TE to Z enable, rise / fall (ps)
     - 158 / 73
     - 193 / 80
     - 215 / 86
   * - Floating bus left high, all four A inputs toggle: peak, end level (V)
     - 1.874, no change
     - 2.144, 1.604
     - 2.149, 1.617

The drawn order is faster and uses less energy per data edge, because the middle nodes no longer swing with A. It loads a bus about 1.7 fF more per disabled driver and enables about 35 ps later. When the A inputs of disabled drivers switch, a floating output moves by up to about 0.3 V and settles up to 0.23 V away from where it was left. The block has no receiver on ``rdata``, and in the family stage the internal bus is always driven (S3), where the bcr_ebufn_1 input inverter moves less than 9 mV. Two conditions follow for parts not yet built. Characterisation writes the Z capacitance of bcr_einvp_1 from the larger rise and the larger fall value over A=0 and A=1 (2.63 fF at tt_025C_1v80). The datasheet states that a floating output can move about 0.3 V when the A inputs of disabled drivers switch.

Clock gate of bcr_dffcg_1
-------------------------

The drawn bcr_dffcg_1 has the conditional keeper (R16). Its keeper NMOS on ``ckgb`` (MNK) reaches VGND through an NMOS on ``eq`` (MNE), its keeper PMOS on ``ckgb`` (MPK) is sourced from ``x``, and all three are of least size. The gate is as before (MNG 0.36 um and MPG 0.42 um on CLK, MPE 0.84 um on ``eq``), the ``ckgb`` inverter is of least size, and the comparator takes Q through a NAND2 and an OAI21 (R15). The cell is 27 sites, against 34 for the first drawn cell and 24 in the plan (the README gives what sets the count).

One reviewer, given the requirements and the plan, simulated the plan's schematic with wiring estimates at the three corners (``reports/dffcg_keeper_review.md``, decks in ``tests/cases/dffcg_keeper_review``). The reviewer kept the conditional keeper, found it captures at ss_n40C_1v60 and moves no Q in any hazard case tried, and rejected the plan as written because it misses four of the goals set for the redrawn cell at ss (R24, R25, R27, and setup in R24). The proposed fixes widen MPG and move two slave devices onto CLK, which adds gate load to the CLK pin that the binding clock-energy row judges, and they change sizes that the plan kept. They were not taken in this change. The cell was drawn as planned, and the review cases were run on its extracted netlist at all three corners (``reports/dffcg_review.md``, decks in ``tests/cases/dffcg_extracted``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity, extracted cell, 5 fF on Q
     - First drawn cell, ss_100C_1v60
     - Redrawn, ss_100C_1v60
     - Redrawn, ss_n40C_1v60
   * - CLK fall to ``ckg`` at 90%, D rose / fell while CLK was high
     - 1.70 / 1.62 ns
     - 1.01 / 0.93 ns
     - 1.17 / 1.08 ns
   * - Setup, D rising / falling (bisection)
     - 1.44 / 1.63 ns
     - 0.86 / 1.00 ns
     - 1.03 / 1.21 ns
   * - CLK to Q, Q rising / falling, as a multiple of bcr_dfftg_1
     - 1.40 / 2.53
     - 1.29 / 2.33
     - 1.23 / 2.41
   * - Energy per data change against dfxtp_1
     - 3.42
     - 2.79
     - 2.79
   * - Q pulse when D returns to Q 0 to 300 ps after the edge
     - none
     - none
     - none

The first drawn cell never captures at ss_n40C_1v60 with a 10 ns clock, so it has no column there. Its figures come from the same decks (``reports/dffcg_review.md``, section Redrawn cell against the first drawn cell). The redrawn cell's ``ckg`` carries 3.4 fF of wiring against 5.6 fF, which is most of why its ``ckg`` rises faster than the reviewer's schematic estimate.

The comparator on Q still brings two costs, both of energy only. A stale Q raises ``ckg`` once in the low phase after a capture with a heavy Q load and a short CLK high phase, and disturbances on the routed Q net do the same. In both cases the master opens onto a D that equals the stored value.

Conditions for parts not yet built:

- The hazard bench treats the low phase after power-up and before the first CLK rising edge as not gated, because ``ckg`` can settle at VPWR there with the master open (R22). It counts the cycle after a capture as gated only once Q has settled, or it states the Q load and CLK high phase at which ``ckg_glitch_pct`` is taken.
- The cut-Q fault cuts the Q wire into the comparator.
- Characterisation writes the minimum CLK high pulse as well as the low one (R29), at the largest grid load, where the spurious ``ckg`` rise shows.
- The hazard bench judges the low-phase group by Q, and bisects the D-pulse width that leaves ``ckg`` between the rails at ss_n40C_1v60 (R28, R30).

Keeping the table
-----------------

When a change adds the test or run that covers a finding or a case, it updates that row in the same change.
