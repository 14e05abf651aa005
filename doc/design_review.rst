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
     - ``record`` at ss_cold (setup) and at ff_hot (hold); ``flow_setup`` once the flow exists
     - record yes, flow no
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
     - ``valid_safe`` at every corner; the logic bench with PD released at several clock phases
     - valid_safe yes, logic bench no
   * - DR9
     - T flops keep stale or unknown values through PD, so the first CODE after release is X.
     - minor
     - PD clears T, CODE, the counter and VALID.
     - ``logic_reset``
     - no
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
     - ``offset_sigma`` at ff_hot; the ff/85 C/1.71 V crossing on the array, not run yet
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
     - The offset row is the array's averaged offset. The latch offset enters the ramp rows and, later, the model through a latch-alone threshold search.
     - ``dnl``, ``inl``; ``latch`` bench prints the latch offset
     - yes
   * - R1
     - The capture of T on the rising edge that starts the next decision relies on T staying still for about 0.4 ns. A clock tree lagging the latch clock by 0.3 ns at ff_hot would capture the next word.
     - serious
     - T is captured on the falling edge of the internal clock, when every decision has settled and is held for more than 2.5 ns, then re-registered on the rising edge. The CODE alignment is unchanged.
     - ``record`` at ff_hot; ``flow_hold`` once the flow exists
     - record yes, flow no
   * - R2
     - Only the DC offset bench would see the extracted array, so a 250 fF output node (2.1 ns time constant, about 1.4 LSB after 3.5 ns) would pass every row.
     - serious
     - Once the array is drawn, the record bench runs at every corner with the extracted array in the channel and schematic latches attached, held to the codes and bubbles rows.
     - ``codes`` and ``bubbles`` on the extracted array
     - no (the array is not drawn yet)
   * - R3
     - Powering up with PD low leaves the counter and VALID uninitialised, so VALID can be high while the bias and CM loop are still starting.
     - minor
     - PD must be held high until both supplies are in range. VALID has no meaning before the first PD release. The README and datasheet state this under the ports.
     - none: a documented rule of use
     - yes
