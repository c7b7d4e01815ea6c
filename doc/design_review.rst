Design review
=============

This table holds the findings on the plan of bitcalm-regs, each with its failing case, its fix and the test or run that covers it. Findings R1 to R13 come from the first review of the plan, and R14 and R15 from the reviews of the two changes made to the plan so far. Cases S1 to S3 come from the second review of the plan, which read the plan and the specification and simulated nothing.

At present the layout generator and bcr_einvp_1, bcr_mux2_1, bcr_dfftg_1 and bcr_dffcg_1 through the drawn checks (drc, abutment, lvs, pex, lef, original) and ``logic`` exist, so most covering tests and runs are still to come. The Exists column says which part of the order of work brings each one that is missing.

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
     - Not yet, with the block.
   * - R2
     - high
     - A master built from a TG, an inverter and a feedback TG to the same node has one inversion in its loop, so ``m1`` settles at the trip point when CLK rises. The slave, the gated core and the latch had the same loop.
     - Every storage loop is an inverter and a clocked inverter, and each output inverter is driven from a named node.
     - ``signoff`` ``logic`` on every sequential cell at tt and ss.
     - In part. ``logic`` passes on the extracted bcr_dfftg_1 and bcr_dffcg_1 at tt and ss (48 steps each). bcr_dlatch_1 follows with the family stage.
   * - R3
     - medium
     - At ss with Q = 0, a D pulse that starts while CLK is high and ends 20 ps before the rising edge leaves the master at 1, so Q rises at an edge where D equals Q. Any flop does this, yet it counted as a false edge.
     - A case whose D moves inside the Liberty setup and hold window is excused from both counts and reported as ``window_cases``.
     - A classifier test on a hand-built waveform with a late pulse inside the window.
     - Not yet, with the hazard bench.
   * - R4
     - medium
     - The cut-Q fault runs the hazard bench on the patched layout, but an unlabelled ``ckg`` cannot be probed, so the run crashes instead of failing. Without a ``build``, the judged copy also kept the unpatched GDS.
     - The generator places plain labels on ``ckg``, ``ckgb``, ``eq`` and ``x``, and every ``[[fault]]`` entry has a ``build`` that regenerates the patched cell.
     - A test that the ``.mag`` carries the labels, and ``signoff run --only faults``.
     - In part. ``test_dffcg_1_carries_plain_labels_on_its_inner_clock_nets`` checks the four labels in the generated ``.mag``, and ``signoff run --only faults`` rebuilds and rejects the ckg contact fault through its ``build``. The cut-Q fault that probes ``ckg`` comes with the hazard bench.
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
     - In part. The measured run covers only the stages built so far (setup, layouts, extraction, pytest and ``signoff run``), because characterisation and the block are not built yet.
   * - R7
     - high
     - With D equal to Q, the CLK energy of bcr_dffcg_1 is a rise of about −2 fJ and a fall of about +2 fJ beside 0.15 fJ of leakage per 10 ns at ss. Liberty and a second simulation can then differ in sign, and no factor of 1.35 makes them agree.
     - The energy follows the sign-off's definition and is tried against ``arcs`` on the first flop. If the sign-off cannot judge it, a ``tool:`` row and an own check against a second simulation stand in. No device is resized for it.
     - ``signoff run --only arcs`` on bcr_dffcg_1.
     - Not yet, with the flop characterisation.
   * - R8
     - medium
     - 64 steps over 10 ns are 156 ps apart, wider than the whole tt setup of the kit flop (51 to 103 ps). A setup 150 ps too optimistic, or a hazard 50 to 100 ps wide at a CLK edge, can pass unseen.
     - The fine sweep steps 5 ps across ±300 ps of each CLK edge and across the Liberty window limits, and the bench runs at least 256 cases.
     - The ``cases`` row of the hazard bench.
     - Not yet, with the hazard bench.
   * - R9
     - medium
     - A stretch bound of 0.5 on clock-supply energy against dfxtp_1 cannot be met. The two CLK devices at their least widths load 0.87 fF, and with the 0.46 fF of wiring on the kit pin the ratio is 0.74.
     - The bound is 0.7, which needs CLK wiring under about 0.4 fF, with the arithmetic in the architecture, section Sign-off. Devices are not shrunk for it.
     - The ``gated_over_kit_a0p1`` figure of the clock-energy bench.
     - Not yet, with the clock-energy bench. The drawn bcr_dffcg_1 has 0.41 fF of CLK wiring, the sum of the coupling capacitors on CLK in its extracted netlist, and its CLK pin is the poly pad alone.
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
     - Not yet, with the clock-energy bench.
   * - R12
     - medium
     - With CLK stopped low and D equal to Q, nothing drives ``ckg``, which drifts to its DC level (0.89 V at tt, 0.75 V at ss) within milliseconds and leaves master and slave half open. A power-up before the clock starts ends in the same state.
     - A weak keeper inverter drives ``ckg`` from ``ckgb``. A static NOR was rejected because it captures while CLK is low when D returns to Q.
     - The stopped-clock and power-up cases of the hazard bench, and ``logic``.
     - In part. The keeper is drawn, split as R15 describes, and ``logic`` passes on the extracted cell at tt and ss. The review deck ``powerup.sp`` ran the stopped-clock and power-up cases on the schematic with the keeper inverter that came before, not on the drawn keeper. The hazard bench's cases wait for it.
   * - R13
     - medium
     - On bcr_einvp_1 with A = 0 and TE falling, Z floats at VDD on a capacitive load and moves 35 mV in 1 us. A 50% disable crossing never comes, so every disable run fails and the tri-state cells get no Liberty.
     - The disable time is the time for Z to move 10% of VDD with 10 kΩ to the opposite rail, tried against ``arcs`` on bcr_einvp_1 before the family cells.
     - ``signoff run --only arcs`` on bcr_einvp_1.
     - Not yet, with the first characterisation.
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
     - Yes. The conditions on the hazard bench wait for it.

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
     - Not built yet. Kept open by ``bitcalm:spec:hazard_false_edges``, ``bitcalm:spec:hazard_missing_edges``, ``bitcalm:spec:hazard_cases`` and ``bitcalm:spec:hazard_ckg_glitch``. One run on the extracted bcr_dffcg_1 did not show the false capture: with a 1.5 ns CLK fall, and with a 1.5 ns D edge in the low phase, Q stayed below 3.3 mV until the next rising edge at ss and tt (``tests/cases/dffcg_slow_clock_fall_ss.sp`` and ``_tt.sp``). Only the fast D edge with a slow CLK and the slow D with a slow CLK were run, at one low-phase width and one load, so the bench's sweep is still needed.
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

The drawn order is faster and uses less energy per data edge, because the middle nodes no longer swing with A. It loads a bus about 1.7 fF more per disabled driver and enables about 35 ps later. When the A inputs of disabled drivers switch, a floating output moves by up to about 0.3 V and settles up to 0.23 V away from where it was left. The block has no receiver on ``rdata``, and in the family stage the internal bus is always driven (S3), where the bcr_ebufn_1 input inverter moves less than 9 mV. Two conditions follow for parts not yet built. Characterisation writes the Z capacitance of bcr_einvp_1 as the larger full-swing value over A=0 and A=1. The datasheet states that a floating output can move about 0.3 V when the A inputs of disabled drivers switch.

Clock gate of bcr_dffcg_1
-------------------------

The drawn bcr_dffcg_1 departs from the plan in three ways (R15). Its comparator takes Q through a NAND2 and an OAI21 instead of an XNOR of D with ``s1`` and ``s2``, so that one wire runs back from the output and no storage node carries the comparator's load. Its ``eq`` PMOS is 0.84 um, while the CLK PMOS stays 0.42 um and the CLK NMOS 0.36 um, so that the CLK pin still loads two small gates. Its keeper is split, as described in R15. One reviewer, given the requirements, the plan and the drawn netlist, simulated the change in ngspice (``reports/dffcg_review.md``, decks in ``tests/cases/dffcg_review``). The reviewer accepted the comparator and the 0.84 um PMOS, and accepted the 2.5 um keeper only with its gates off ``ckgb``. The split keeper was then drawn and the cases were run again on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity, extracted cell, 5 fF on Q
     - Keeper inverter, ss
     - Split keeper, ss
     - Split keeper, tt
   * - D edge to ``ckg`` at VDD/2, D falling / rising
     - 1250 / 1086 ps
     - 1163 / 973 ps
     - 804 / 705 ps
   * - ``ckg`` to ``ckgb``, rising / falling
     - 700 / 858 ps
     - 332 / 379 ps
     - 187 / 158 ps
   * - CLK to Q, Q rising / falling
     - 776 / 1526 ps
     - 767 / 1039 ps
     - 440 / 568 ps
   * - Setup, D rising / falling (100 ps steps)
     - 1.7 to 1.8 / 2.2 to 2.4 ns
     - 1.4 to 1.5 / 1.6 to 1.7 ns
     - 0.8 to 0.9 / 1.0 to 1.1 ns
   * - Hold, D falling back (10 ps steps)
     - about 300 ps, with a full Q pulse
     - 100 to 150 ps, no pulse
     - 10 to 20 ps, no pulse

The decks are ``accept_extracted_*.sp``, ``setup_extracted_*.sp`` and ``dreturn_extracted_*.sp``. The rise of ``ckg`` is still about 1 ns at ss, twice the schematic figure, because it runs through the two series PMOS and ``ckg`` carries 5.6 fF of wiring. So setup at tt is 0.8 to 1.1 ns on the extracted cell, against 60 to 140 ps on the schematic of bcr_dfftg_1 (``reports/dfftg_schematic.md``). The CLK wiring of the extracted cell is 0.41 fF in total, at the about 0.4 fF that the clock-supply stretch row needs. It was summed over the coupling capacitors on CLK in ``build/extracted/bcr_dffcg_1.spice``.

The comparator on Q brings two costs, both of energy only. With 50 fF on Q and a CLK high phase under about 1.2 ns, the stale Q raises ``ckg`` in the low phase after a capture, at up to 28 fJ. Disturbances on the routed Q net do the same. In both cases the master opens onto a D that equals the stored value, and no run made a wrong capture. D edges move Q by up to about 60 mV through the comparator.

The keeper's margin falls with temperature (``reports/dffcg_keeper.md``). At ss the worst net current that raises ``ckg`` is 7.2 uA at 100 C, 3.3 uA at 0 C and 0.1 uA at −40 C. No corner of the library goes below 25 C at ss, so no sign-off run sees this. The margin at −40 C is a known weakness of the drawn sizes. A keeper that does not fight the gate (its NMOS in series with one on ``eq``, its PMOS sourced from ``x``) held its margin down to −40 C in a trial run. It changes the topology and has not been through the hazard cases.

Conditions for parts not yet built:

- The hazard bench treats the low phase after power-up and before the first CLK rising edge as not gated, because ``ckg`` can settle at VPWR there with the master open. It counts the cycle after a capture as gated only once Q has settled, or it states the Q load and CLK high phase at which ``ckg_glitch_pct`` is taken.
- The cut-Q fault cuts the Q wire into the comparator.
- Characterisation writes the minimum CLK high pulse at the largest grid load, where the spurious ``ckg`` rise shows.

Keeping the table
-----------------

When a change adds the test or run that covers a finding or a case, it updates that row in the same change.
