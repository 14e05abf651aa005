PENFLASH design review
======================

The plan was reviewed before design work by reviewers who had no part in it. Each
finding below has its failing case, its severity, the fix taken into the plan or the
reason for none, and the run that covers it. "Exists" says whether that run is part of
the project today. Figures quoted by a run are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Exists
   * - DR1
     - Encoding in half a period (T on the falling edge, CODE on the rising edge) leaves about 0.95 ns of negative setup slack at ss, 100 C, 1.60 V.
     - serious
     - The encoder has a full period. T is taken on the falling edge of the internal clock, re-registered on the rising edge, and encoded over the next period (see R1 below for why the first capture is on the falling edge).
     - ``record`` at ss_cold (setup) and at ff_hot (hold); ``flow_setup`` from the routed logic at the slow Liberty corner
     - yes
   * - DR2
     - A latency that is one edge off pairs every CODE with the wrong sample of a 31/64 fs sine.
     - minor
     - CODE of the sample strobed at edge k appears after edge k+2, in the benches and the scoring alike.
     - ``codes_tt``; ``tests/test_score.py`` catches a one-edge shift
     - yes
   * - DR3
     - NAND(CLK, PD) with PD active high stops the latches in operation and runs them in power-down.
     - minor
     - The clock driver is a NAND of CLK and not PD followed by inverters, so the latches sit in reset while PD is high.
     - ``record`` (latches strobe), ``pd_current`` (no internal clock in power-down)
     - yes
   * - DR4
     - Pairs at high gm/ID compress beyond one level, so averaging reduces offset by about 2.0 rather than 2.5.
     - minor
     - Preamplifier pairs are sized at gm/ID 12 to 14 from the sizing tables.
     - ``offset_sigma``, ``sizing/gmid.py``
     - yes
   * - DR5
     - A CM loop that can only add PMOS current leaves the buffer output 180 mV high at ss, -40 C, 1.89 V.
     - serious
     - The CM loop acts in both directions.
     - ``cmloop`` prints ``cm_error_mv`` at every corner; the crossing ss/-40 C/1.89 V was run outside CI (design notes, crossings)
     - yes
   * - DR6
     - The start-up branch injects about 2.2 uA into the PD-clamped bias lines at ff_hot.
     - serious
     - PD disables the start-up branch, which re-arms at release.
     - ``pd_current`` at ff_hot; ``bias_startup`` from the clamped state
     - yes
   * - DR7
     - At ss_cold a gate at 0.95 V leaves the buffer tail 0.12 V against 0.2 V needed, turning CM steps into 0.3 to 0.5 LSB of differential error.
     - serious
     - Input CM window 1.10 to 1.20 V, R(0) at 1.20 V, tails sized for at most 0.1 V at ss_cold.
     - ``dnl``, ``inl`` and ``codes`` at ss_cold, each with a CM step at every sample
     - yes
   * - DR8
     - The counter's clear release races the gated clock and VALID can rise one period early.
     - minor
     - The release passes two flops on the internal clock, and the count N is at least ceil(t_wake / 5 ns) + 2.
     - ``valid_safe`` at every corner; ``logic_bench``, with PD released at twelve phases of CLK and VALID checked against the full count
     - yes
   * - DR9
     - T flops keep stale or unknown values through PD, so the first CODE after release is X.
     - minor
     - PD clears T, CODE, the counter and VALID.
     - ``logic_reset``, which asserts PD from an unknown start; the logic bench checks that CODE is 0 for two edges after each release
     - yes
   * - DR10
     - A 20 uA reference recharges 0.7 to 2 pF of bias lines in 55 to 150 ns.
     - minor
     - The reference current is sized to recharge every bias line within 50 ns.
     - ``wake`` and ``bias_startup`` at ss_cold
     - yes
   * - DR11
     - At 5 to 30 s a channel cycle the ramp rows alone take 22 to 61 minutes of CI.
     - serious
     - CPU time a channel cycle is measured against a 3 s budget, long benches set ``minutes``, and planted faults aim at short benches.
     - CPU table in the README
     - yes
   * - DR12
     - With R(0) at 1.30 V the top dummies have no drain headroom at ff, 85 C, 1.71 V.
     - serious
     - R(0) lowered to 1.20 V and the load drop held to 0.34 V.
     - ``offset_sigma`` at ff_hot; ``array_tail_margin_fast_low`` at ff_hot and 1.71 V
     - yes
   * - DR13
     - Two pairs a level give 14 mV raw, not 10 mV, so the offset budget is 7.2 mV.
     - minor
     - Budget corrected.
     - ``offset_sigma``
     - yes
   * - DR14
     - A DC sweep makes no latch decision, so the offset row leaves out the latch.
     - minor
     - The offset row is the array's averaged offset. The latch offset enters the ramp rows, and the model takes it from a threshold search of the 15 latches alone.
     - ``dnl``, ``inl``; ``latch`` bench prints the latch offset
     - yes
   * - R1
     - The capture of T on the rising edge that starts the next decision relies on T staying still for about 0.4 ns. A clock tree lagging the latch clock by 0.3 ns at ff_hot would capture the next word.
     - serious
     - T is captured on the falling edge of the internal clock, when every decision has settled and is held for more than 2.5 ns, then re-registered on the rising edge. The CODE alignment is unchanged.
     - ``record`` at ff_hot; ``flow_hold`` from the routed logic at the fast Liberty corner
     - yes
   * - R2
     - Only the DC offset bench would see the extracted array, so a 250 fF output node (2.1 ns time constant, about 1.4 LSB after 3.5 ns) would pass every row.
     - serious
     - The array is drawn, and every channel bench runs at every corner with the extracted array (capacitance only) in the channel and schematic latches attached, held to the codes, bubbles, DNL and INL rows.
     - ``codes``, ``bubbles``, ``dnl`` and ``inl`` on the extracted array
     - yes
   * - R3
     - Powering up with PD low leaves the counter and VALID uninitialised, so VALID can be high while the bias and CM loop are still starting.
     - minor
     - PD must be held high until both supplies are in range. VALID has no meaning before the first PD release. The README states this under the ports and the datasheet under power-up.
     - ``logic_reset``, which starts the logic with every flop unknown and fails on any unknown output while PD is high
     - yes

A second review of the first cut ran its own decks at the crossings of the specification's ranges and read the netlists and benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Exists
   * - DR15
     - The buffer gain was not a resistor ratio. The CM loop set the pair current, so 2/gm moved with supply and temperature (1.79 at ff, 85 C, 1.71 V, 2.18 at ss, -40 C, 1.89 V).
     - serious
     - The pair current comes from a replica core built from pair fingers at the pair's length, density and source level, so 2/gm tracks a res_high_po resistor. PMOS sources at the loads take the CM loop and carry less than the pair current everywhere (a share of 0.15 to 0.56). While the tails start, CTRL is parked on a replica diode of load-source fingers.
     - ``buffer_gain`` at every corner; ``buffer_gain_slow_high`` at ss_cold and 1.89 V and ``buffer_gain_fast_low`` at ff_hot and 1.71 V; ``bench/buffer.sp`` prints nothing if a source carries more than its pair
     - yes
   * - DR16
     - The start-up branch stayed on at ss, -40 C, 1.89 V, and the bias bench could not fail on a false state or a branch left on.
     - serious
     - The kick's sense device trips 0.12 V or more under the operating NBIAS. The bench prints nothing on a false state, on KICK above 5% of VDDA, on a unit current outside 6 to 16 uA, or on power-down leakage above 100 nA. The guard that could not fail is gone.
     - ``bias_startup`` at every corner; the planted fault ``bias_resistor_length``; the crossings in the design notes
     - yes
   * - DR17
     - After PD the buffer output CM sat 100 to 220 mV above R(0) for 40 ns and settled only after 80 ns, and the wake bench ran without mismatch.
     - minor
     - The CM loop's control node is parked on a replica level until the tails conduct. The wake bench prints the time from release after which the output CM lies within 20 mV of R(0) at every strobe, and runs with mismatch at the slow corner. The wake-up count is 24 edges, about 50% past the slowest settling seen.
     - ``cm_settle`` at every corner; ``cm_settle_mismatch`` with two seeds at ss_cold; ``valid_time``, ``valid_safe``
     - yes
   * - DR18
     - The latch offset sigma was 6.05 mV against 5 mV, and the latch decision at ss_cold took 962 ps against 1000 ps.
     - serious
     - A larger input pair (13/0.6 um), wider cross-coupled nfets, lvt cross-coupled pfets and a direct set/reset output latch.
     - ``latch_offset_sigma``; ``latch_delay`` at every corner
     - yes
   * - DR19
     - At ff, 85 C, 1.71 V the preamplifier output level fell to 1.31 V, and the outer-level tails sat at the edge of saturation. The array gain row averaged the levels.
     - minor
     - The latch works from 1.30 to 1.62 V of input CM. The offset bench prints the least tail margin and the lowest output level, and ``array_gain`` judges the least level's gain. The pairs were widened to 3.6 um after the ss crossing with low resistors gave 1.77 on the least level.
     - ``array_tail_margin``, ``array_output_level`` and ``array_gain`` at every corner; their ``_slow_high`` rows at ss_cold and 1.89 V and ``_fast_low`` rows at ff_hot and 1.71 V; the crossings in the design notes
     - yes
   * - DR20
     - The supply and reference sources of the harness were repeated in five decks.
     - minor
     - One include, ``bench/supplies.inc``, serves the channel decks, the offset bench and the buffer and CM loop benches. The bias bench keeps its own supply, which ramps, and the latch bench feeds VDDD alone.
     - reading the benches
     - yes
   * - DR21
     - A channel cycle cost 4 to 7.6 CPU s, because the bare supply inductance rang at every strobe.
     - serious
     - Damped on-chip decoupling, a 100 ps step limit and the KLU solver, which took a cycle from 4.15 s to 2.24 s on the schematic array with the codes of record and ramp at tt unchanged. The extracted array, the resized latch and the wider pairs then raised it to 3.1 s alone and 2.9 to 3.1 s in CI. The whole CI run takes 143.5 CPU minutes, within 150, and the record is still 4% over 3 s a cycle (design notes, simulation time).
     - the README's verification table; the simulation time section of the design notes
     - yes
   * - DR22
     - The damping resistor of the decoupling would carry the latches' bursts.
     - minor
     - The damping is sized for the 2 nH loop of a pin and its return, and undamped local capacitance at the latch row carries the bursts.
     - ``record`` prints ``vddd_droop_mv`` at every corner
     - yes

A third review read the drawn array, the circuits and benches, and the model, logic and flow of the landed design, with its own runs on the landed netlists. A fourth read the plan for the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Exists
   * - DR23
     - The array's VSSA was one 0.9 um met1 rail fed at one corner, and extraction holds no resistance, so no run saw the middle tails fall from 38.6 to 28.9 uA and the least level gain from 2.21 to 1.84.
     - serious
     - VSSA is 2 um of met1 and 4 um of met4, VDDA 3 um of met1 and 4 um of met4, joined in every column and fed at both side edges. The layout script writes each rail's resistance a column from the drawn metal and vias, and a rail deck runs the schematic preamplifiers on it.
     - ``array_rail_tail_ratio`` (at least 0.95) and ``array_rail_gain`` (at least 1.8) at every corner in ``signoff/penflash_array.toml``; the old rail gives 0.747 and 1.728 at ss_cold
     - yes
   * - DR24
     - OUTP and OUTN of a level carried different wire capacitance, +1.1 fF at the negative levels and -1.4 fF at the positive ones.
     - serious
     - The pair row is its own mirror image with P and N exchanged, the output lines swap height at the centre, the P and N links of a level are translated copies, and the rise links run on the outer tracks with a VDDA shield. The latch row takes each level's outputs as a mirrored pair of equal wires.
     - ``array_output_cap_imbalance`` (0.2 fF, array alone, 0.197 fF) and ``core_output_imbalance`` (0.3 fF, extracted core, 0.200 fF); ``kickback_shift`` on the ramp at every corner, which the last CI run missed at 0.14 to 0.21 LSB with a pattern that grows with the level, open in ``signoff/pending``
     - yes
   * - DR25
     - The routes from the array to the latches existed in no run, the buffer's 50 fF wire loads repeated the array's extracted input bus, and the CM loop bench loaded the buffer with a lumped 150 fF.
     - moderate
     - The latch row is drawn above the array in its column order and every channel bench runs on the extracted ladder, array and latch row. The buffer's output wire loads are gone, and ``cmloop`` loads the buffer with the extracted array.
     - every channel bench; ``cmloop`` and ``cm_loop_phase_margin``
     - yes
   * - DR26
     - The row had no dummy at either end, so level 0 was the outermost column.
     - minor
     - Every drawn block has an end column of 6 um at each side, with dummy transistors and resistors in the array.
     - DRC and LVS of each block and of the core
     - yes
   * - DR27
     - Pins were 0.14 um squares inside the array, nothing kept fill off the pairs and resistors, and the top tap bar had no mcon.
     - minor
     - Pins sit on the block edges at the metal's least width or more, the taps are strapped, and the kit's fill-blocking layers are written to an overlay cell that the macro's assembly places. They stay out of the signed-off GDS, because Magic extracts no devices under the diffusion and poly ones.
     - DRC and LVS of the core
     - yes
   * - DR28
     - The agreement row could not fail on a wrong model. An ideal quantizer gave 26.16 dB on the 128-sample records, against 25.07 and 25.94 dB on transistors, so it met the 1.5 dB gap too.
     - serious
     - The agreement bench strobes 34 probes on the transistor channel, 0.04 LSB either side of each of the 17 fitted thresholds, and counts the decisions that the model and an ideal quantizer get wrong. The spacing and the limit of one miss come from a Monte Carlo over the averaged offset (0.09 LSB sigma), the latch's share (0.04 LSB sigma), the kickback shift and the search's resolution (``probe_monte_carlo`` in ``bench/agreement.py``).
     - ``model_probes`` (at most 1) with two seeds at tt, beside ``model_agreement``; in the CI run of f3d14e2 the model got 0 and 0 of 34 probe decisions wrong on the two seeds, an ideal quantizer 15 and 16
     - yes
   * - DR29
     - The model was fitted from blocks simulated apart, whose mismatch draws are not the channel's, and its thresholds lay up to 0.72 LSB from the ramp's transitions.
     - moderate
     - The model's 17 thresholds come from five bisection passes of strobed decisions on the channel's own netlist (buffer, ladder, array and latch row), about the DC crossings of the same netlist, and each level's gain from that DC sweep. Only the comparator noise (.noise of the channel with the latches in reset) and the held-step residue come from other runs, both of the whole channel.
     - the ``model`` bench at every corner with two seeds; ``model_probes``; the draw check in the design notes (DC crossings of the search deck and of the ramp deck's sweep within 5.7 uV at tt, both seeds)
     - yes
   * - DR30
     - The encoder bounded single bubbles only, and the logic bench checked two-flip words against its own copy of the rule.
     - moderate
     - Majority then a ones count (DR38). The logic bench compares every word with the count of the true thermometer and prints the worst error over one-flip, near two-flip and two-flip words.
     - ``encoder_one_flip``, ``encoder_two_flip_near``, ``encoder_two_flip`` (1, 2 and 3 LSB) on the logic bench
     - yes
   * - DR31
     - A listed miss expected 25.84 dB from an exact 4-bit quantizer, where the exact figure is 25.59 dB at full scale.
     - minor
     - The model tests check 25.59 dB against a sine fit computed apart from the model. The textbook band stays a listed miss.
     - pytest (``tests/test_model.py``)
     - yes
   * - DR32
     - The flow's input delays were typed copies of one latch run.
     - minor
     - ``flow/run_flow.py`` reads ``latch_delay`` and ``latch_delay_slow`` from the latch row's configuration and times the thermometer at the larger, 1000 ps, at both library corners. The least input delay is 0 ns, since a latch output cannot move before the edge that starts its decision.
     - the flow bench (``flow_setup``, ``flow_hold``); pytest on a missing or garbled limit
     - yes
   * - DR38
     - Gray decoding after the majority was not bounded (code 0 with levels 0 and +1 set gave 14), and a ones count sharing one period with the majority missed 5 ns at the slow library.
     - serious
     - The vote runs in the half period after the falling-edge capture and the corrected word is registered on the rising edge, so the ones count has a whole period. CODE is the count alone, since an override to 15 on corrected +8 gave 15 for code 0 with levels +7 and +8 flipped. The count is grouped by three and mapped without the cells that are slow at the slow library.
     - the three encoder rows; ``flow_setup`` at the slow library, 0.596 ns in the CI run of f3d14e2
     - yes
   * - DR40
     - PD cleared the word to zero, so OVR would read 1 after every wake.
     - moderate
     - PD clears the captured and corrected words to the in-range word of code 0 (level -8 set) and clears CODE, OVR, the counter and VALID. VALID qualifies OVR as it does CODE.
     - ``logic_bench``, which checks OVR at twelve PD phases each after an overrange word; ``logic_reset``; the planted ``ovr_from_level7``; ``ovr_transition`` and ``ovr_in_range`` on the channel
     - yes
   * - DR41
     - A DC sweep of the channel makes no latch decision, so thresholds from it miss the latch's own offset and the kickback shift.
     - moderate
     - Thresholds strobed on the channel's netlist (DR29), and probes placed and limited from the variances (DR28). In a run outside CI with probes 0.05 LSB about the DC crossings of the same netlist, a model taking those crossings as its thresholds got 11 and 13 of 34 decisions wrong on the two seeds at tt.
     - ``model_probes``; the draw check in the design notes
     - yes
   * - DR33
     - The buffer's replica core was one finger against a K = 4 device, the tail diode and resistors were small, and every buffer row ran without mismatch. Over 20 seeds at ss, -40 C, 1.89 V the pair current spread 8% sigma, one seed's load sources came within 2% of cut-off, and the CM error reached +18.8 mV.
     - moderate
     - Replica of 16 pair fingers against 64, tail diode four times larger and fed at 0.62 of the replica current, resistors twice as wide and long, CM amplifier inputs at W 8 L 2 and its NMOS mirror at L 2. A capacitor across each sense resistor cancels the pole that the larger input gate made with them.
     - ``buffer_gain`` and its two supply rows, ``cm_error`` and its two supply rows, 10 seeds each on the buffer bench; ``buffer_source_share`` at ss, -40 C, 1.89 V (at least 0.05)
     - yes
   * - DR34
     - The start-up fault found at ss, -40 C, 1.89 V was no CI row.
     - moderate
     - A row at that crossing.
     - ``bias_startup_slow_high``
     - yes
   * - DR35
     - The wake record held its input common mode, while every bench must step it.
     - minor
     - The wake record steps its common mode at every sample. The steps move the buffer output common mode by up to 25 mV at a strobe, so the common-mode settling comes from a separate short record with a held common mode.
     - ``wake``, ``valid_time`` and ``valid_safe`` on the stepped record; ``cm_settle`` and ``cm_settle_mismatch`` on ``settle``
     - yes
   * - DR36
     - The decoupling is 85 pF of MIM sized against the benches' pin impedance, not a droop budget.
     - minor
     - None yet. The decoupling is sized when the macro is drawn. The local VDDD part now sits in MIM over the latch row.
     - ``vddd_droop_mv`` of ``record``; listed in ``signoff/pending``
     - no
   * - DR37
     - A drawn row of 21 full latches adds about a quarter to every channel bench, and the CI budget of 150 CPU minutes was already nearly spent.
     - serious
     - The latches at levels +/-9 and +/-10 are the input stage alone, and the offset row of the latch row runs its threshold search without the decision runs. The logic runs after each transient, replayed in Icarus on the latch outputs, since d_cosim's bridges doubled the channel's time points, and the array and the latch row are simulated on Magic's extraction with their parallel fingers merged (392 transistors to 126, and 869 to 491). The channel benches run the extracted latch row, and the whole CI took 115.5 CPU minutes, with a channel cycle at 1.4 to 1.8 CPU s.
     - the README's verification table, from a whole CI run under ``/usr/bin/time``
     - yes
   * - DR39
     - A row on the disturbance that the latches leave on a ladder tap at the next strobe cannot fail, because the ladder settles in about 0.55 ns.
     - moderate
     - No such row. The core's row is the worst OUTP less OUTN capacitance, and the ramp prints each level's strobed transition less its DC crossing from a DC sweep of the same circuit.
     - ``core_output_imbalance``; ``kickback_shift``
     - yes
   * - DR42
     - The wake bench's 40 ns and the ramp's OVR transition were stated as bounds; other inputs and common modes broke both.
     - minor
     - Stated as their records' figures, with those limits.
     - none; ``wake`` and ``ramp`` run their own records
     - no
