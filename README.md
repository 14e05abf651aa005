# PENFLASH

PENFLASH is a 4-bit, 200 MS/s flash quantizer channel for SKY130, delivered as a transistor-level hard macro. It is the back end of one lane of a time-interleaved digitizer: an upstream sampler hands it a held differential sample, and it returns a binary code every clock from 1.71 to 1.89 V and from -40 to 85 C. The channel has no trim. Its offsets are held down by a resistive averaging network across an array of 21 preamplifiers, in the manner of the channel described in "A 40-GHz-Bandwidth, 4-Bit, Time-Interleaved A/D Converter Using Photoconductive Sampling" (Nathawad et al., IEEE Journal of Solid-State Circuits, 2003, Section IV).

```
VINP/VINN ──► BUFFER ──► BUFP/BUFN ──► PREAMP j=-10..+10 ──► AVERAGING RING ──► LATCH ROW j=-8..+8 ──► T(-8..+8) ──► LOGIC ──► CODE[3:0], OVR, VALID
 (held)      gain 2       ▲ CM loop to R(0)        ▲                           (+/-9, +/-10 dummies)             ▲
VREFP ──► PD switch ──► LADDER R(-10)..R(+10) ─────┘           CLK ──► NAND(CLK, not PD) ──► clock tree ──┴───────────────┘
VREFN ──► balance R ──┘      BIAS (constant-gm, start-up, PD collapse) ──► every tail
VDDA, VDDD ──► damped MIM decoupling (local and bulk, on chip; the latch row's local part drawn over it)
         └──────────── drawn comparator core: ladder, array and latch row ────────────┘
```

## Results

Every figure below is from the CI run of `.ci/run` on 2026-12-24 from a clean clone of commit f3d14e2, with the machine otherwise quiet. It gave SIGNOFF PASS for the array, ladder, latch row and core configurations. The channel's configuration (`signoff/penflash.toml`) reads SIGNOFF OPEN: its one failed row, the kickback shift, stands in `signoff/pending` after three recorded attempts. The datasheet (`doc/datasheet.md`) gives every row of the channel's configuration with its source, the timing, the power-up rule and the main curves.

The channel benches run the ladder, the preamplifier array and the latch row (with its clock driver and local decoupling) extracted from their layouts (capacitance only), the array and the latch row with each device's parallel fingers merged (`layout/reduce_fingers.py`), and the buffer and bias as schematic transistors with junction areas. A range is the spread over the mismatch seeds of that corner. "Channel" means the whole channel as transistors, with the logic from its RTL.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| Offset sigma after averaging, mean of 10 seeds (mV) | 10 (stretch 7) | 3.944 | 3.973 | 4.058 | extracted ladder and array |
| Peak DNL, 256-sample ramp, 2 seeds (LSB) | 0.7 | 0.1765 to 0.1884 | 0.1388 to 0.2113 | 0.1841 to 0.2451 | channel |
| Peak INL, endpoint, 2 seeds (LSB) | 0.6 | 0.2647 to 0.314 | 0.1435 to 0.3521 | 0.1592 to 0.3627 | channel |
| Mean shift of the ramp's transitions, 2 seeds (LSB), project row | +/-0.25 | 0.0527 to 0.1999 | 0.0711 to 0.1953 | 0.0435 to 0.1815 | channel |
| Worst strobed transition less its DC crossing, 2 seeds (LSB), project row, not met | 0.15 | 0.1199 to 0.2021 | 0.1431 to 0.1797 | 0.1917 to 0.1948 | channel |
| Worst OVR transition from +/-200 mV, ramp, 2 seeds (LSB), project row | 0.5 | 0.2135 to 0.4205 | 0.2825 to 0.4895 | 0.0625 to 0.2135 | channel |
| Codes beyond 1 LSB, 64-sample record | 0 | 0 | 0 | 0 | channel |
| Thermometer words with a bubble, 64-sample record | 0 | 0 | 0 | 0 | channel |
| Samples flagged OVR, 64-sample record at 95% of full scale, project row | 0 | 0 | 0 | 0 | channel |
| Active power (mW) | 16 | 11.15 |  |  | channel |
| Power-down current, all supply and reference pins (uA) | 2 | 0.0427 | 0.0167 | 0.3434 | channel, logic as kit cells |
| Release of PD to codes within 1 LSB, wake bench's record only (ns) | 200 | 40 | 40 | 40 | channel |
| Release of PD to VALID (ns) | 200 | 125.5 | 125.6 | 125.4 | channel |
| Wrong codes while VALID is asserted | 0 | 0 | 0 | 0 | channel |
| Bias start-up (ns) | 200 | 50.3 | 35.96 | 53.58 | schematic |
| Bias start-up at ss, -40 C, 1.89 V (ns), project row | 200 |  | 31.53 |  | schematic |
| CM loop phase margin (deg) | 60 | 64.99 | 67.09 | 63.71 | schematic, extracted array as load |
| SNDR of the model near Nyquist, 8192 points, 2 seeds (dB) | 23 | 25.04 to 25.65 | 24.52 to 25.02 | 25.32 to 25.87 | model fitted to the channel |
| SFDR of the model near Nyquist, 2 seeds (dB) | stretch 32 | 36.9 to 36.92 | 36.3 to 36.37 | 36.81 to 37.77 | model fitted to the channel |
| Model SNDR less transistor SNDR, 128-sample sine, 2 seeds (dB) | 1.5 | 0.05 to 0.108 |  |  | channel and model |
| Probe decisions of 34 that the model gets wrong, 2 seeds, project row (an ideal quantizer: 15 and 16) | 1 | 0 and 0 |  |  | channel and model |
| Logic bench failures | 0 | 0 |  |  | RTL |
| Logic reset unknowns | 0 | 0 |  |  | RTL |
| Worst code error, one-flip words (LSB), project row | 1 | 1 |  |  | RTL |
| Worst code error, two flips within two levels of the step (LSB), project row | 2 | 2 |  |  | RTL |
| Worst code error, every two-flip word (LSB), project row | 3 | 3 |  |  | RTL |
| Routed logic setup slack (ns) | 0 | 0.596 |  |  | routed logic |
| Routed logic hold slack (ns) | 0 | 0.207 |  |  | routed logic |
| Route violations | 0 | 0 |  |  | routed logic |
| Buffer gain, 10 seeds, project row | 1.9 to 2.1 | 1.988 to 2.02 | 1.937 to 1.975 | 2.032 to 2.061 | schematic |
| Buffer gain at ss, -40 C, 1.89 V, 10 seeds | 1.9 to 2.1 |  | 1.968 to 2.008 |  | schematic |
| Buffer gain at ff, 85 C, 1.71 V, 10 seeds | 1.9 to 2.1 |  |  | 1.951 to 1.975 | schematic |
| Load sources' share of the pair current at ss, -40 C, 1.89 V, 10 seeds | 0.05 |  | 0.133 to 0.2154 |  | schematic |
| Buffer output CM less R(0), 10 seeds (mV), project row | +/-20 | -8.114 to 9.332 | -10.37 to 8.356 | -6.613 to 10.08 | schematic |
| CM error at ss, -40 C, 1.89 V, 10 seeds (mV) | +/-20 |  | -7.025 to 11.62 |  | schematic |
| CM error at ff, 85 C, 1.71 V, 10 seeds (mV) | +/-20 |  |  | -10.49 to 6.254 | schematic |
| CM settled within 20 mV of R(0) after release (ns), project row | 120 | 75.89 | 70.5 | 68.28 | channel |
| CM settling, 2 seeds (ns) | 120 |  | 70.62 to 71.65 |  | channel |
| Least level gain of the array, 10 seeds, project row | 1.8 | 2.033 to 2.259 | 1.907 to 2.162 | 2.134 to 2.334 | extracted ladder and array |
| Least tail margin above saturation (mV), project row | 0 | 65.02 | 71.47 | 44.31 | extracted ladder and array |
| Lowest preamplifier output level (V), project row | 1.30 | 1.472 | 1.441 | 1.497 | extracted ladder and array |
| Least tail current over largest on the drawn rails, project row | 0.95 | 0.9656 | 0.9627 | 0.9655 | schematic preamplifiers on drawn rail resistance |
| Least level gain on the drawn rails, project row | 1.8 | 2.199 | 2.101 | 2.275 | same |
| Worst OUTP less OUTN wire capacitance, array alone (fF), project row | 0.2 | 0.1966 |  |  | extracted array |
| Worst ladder tap error, 10 seeds (LSB of 50 mV), project row | 0.05 | 0.006003 to 0.01469 | 0.006014 to 0.01472 | 0.005996 to 0.01468 | extracted ladder |
| Latch offset sigma, 10 seeds (mV), project row | 5 | 2.477 |  |  | extracted latch row |
| Latch decision for 1 mV (ps), project row | 1000 | 604.2 | 742.9 | 497 | extracted latch row |
| Latch decision at ss_cold (ps), project row | 850 |  | 742.9 |  | extracted latch row |
| Worst OUTP less OUTN wire capacitance, core (fF), project row | 0.3 | 0.1996 |  |  | extracted core |

Rows with less than 15% margin:

- The buffer gain spans 1.937 to 2.061 over the corners, supply ends and seeds, 1.9% from either end of its +/-5% band. The corners and supply ends take 3.5% of the band between them, the seeds another 1 to 2%.
- The least level gain of the array is 1.907 for one seed at ss_cold, 6% over its 1.8. The row takes the weakest of 21 levels in every seed.
- The CM loop phase margin is 63.7 to 67.1 degrees, 6 to 12% over its 60. The larger CM amplifier inputs that hold the CM error within +/-12 mV over 10 seeds brought it down from 75 degrees.
- The OUTP less OUTN capacitance of the array alone is 0.197 fF against 0.2 fF, 2% under; the core's row, 0.1996 fF against 0.3 fF, is the one the plan asks for.
- The lowest preamplifier output level is 1.333 V at ff, 85 C, 1.71 V (a supply-end row), 2.5% over the 1.30 V down to which the latch has been run.
- The latch decides in 743 ps at ss_cold, 13% under its 850 ps.
- The `ovr_transition` row, taken with the ramp's random input common mode, reads up to 0.49 LSB above +200 mV at ss_cold against its 0.5 LSB. It carries the channel's own offset and gain error at the end of the range (the mean transition shift is up to +0.20 LSB, and the buffer's gain of 1.94 at ss_cold moves level +8 by about 0.24 LSB), and up to 0.035 LSB of the ramp's step. At ss_cold, in ramps run outside CI with the common mode alternating each sample, samples near the top of the common-mode range have left OVR clear more than 0.5 LSB above +200 mV, since the threshold of level +8 moves with the input common mode there. No code is wrong on those samples. The OVR row is the project's own, and no trim is planned.
- The encoder rows sit at their limits (1, 2 and 3 LSB). The limits are the proven bounds of the majority and ones count, so any worse word fails them.

The held sample must settle 2.0 ns before the strobing edge at ss_cold and 1.5 ns at ff_hot (`make setup`, on the netlists before the core was drawn). The sampler gives 3.5 ns.

Rows not met and parts not yet built are listed in `signoff/pending`, which CI prints.

## Drawn core

The ladder, the preamplifier array and the latch row are drawn as one comparator core, each block by its own gdstk script on one column grid (`layout/drawing.py`), and abutted by `layout/penflash_core.py`. Every row uses the array's column order, -10, +10, -9, +9, ..., -1, +1, 0, with a 12 um column a level and a 6 um end column of dummies at each side. The ladder is folded in two under the array, so each tap sits under its own level and both ends, the PD switch and the balance resistor sit at the left edge. The latch row above has a StrongARM latch at every level from -8 to +8 and the input stage alone at +/-9 and +/-10, a clock tree of equal length from its driver at the middle of the row, and 9.6 pF of VDDD decoupling in MIM over the latches. Every net that crosses a block edge does so on a 0.3 um met2 wire at a fixed offset from its column's centre, and no other shape comes within 0.5 um of the edge, so each block is clean alone and the core needs no shape between them.

| Block | Size (um) | Area (um^2) | Configuration | Its own row |
|---|---|---|---|---|
| Ladder | 294.8 x 10.5 | 3,095 | `signoff/penflash_ladder.toml` | worst tap error, 10 seeds a corner |
| Preamplifier array | 264.0 x 43.4 | 11,460 | `signoff/penflash_array.toml` | offset sigma (locked), rail rows, output capacitance balance |
| Latch row | 264.0 x 30.0 | 7,920 | `signoff/penflash_latch_row.toml` | latch offset sigma, decision time at every corner |
| Core | 294.8 x 83.9 | 24,737 | `signoff/penflash_core.toml` | worst OUTP less OUTN capacitance of a level |

The core is 24% over the plan's 20,000 um^2. Most of the excess is the ladder's 31 um region for the switch and balance resistor at the left edge, and the latch row's height.

![Comparator core as drawn: ladder, preamplifier array and latch row](doc/core_layout.png)

## Quick start

On a fresh machine with the PDK under `$PDK_ROOT`, ngspice, Icarus Verilog, Yosys, Magic, netgen, KLayout and the `signoff` command installed (`make main` also needs the Python packages that `.ci/run` installs):

```
make main        # 64-sample record at tt, printing every code against the ideal
bash .ci/run     # builds everything, runs sign-off on every configuration, then the tests
```

`make test` runs the project's pytest tests alone; `.ci/run` calls it after sign-off.

## Sign-off

The project's sign-off is the `signoff` command, which must be installed on the machine (`signoff help`). Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. The locked limits are in `signoff/penflash.limits.toml`, an unchanged copy of the specification's rows. Benches, cells and the project's own rows are in `signoff/penflash.toml`. Each drawn block has its own configuration of kind analog (`penflash_ladder.toml`, `penflash_array.toml` with its locked rows in `penflash_array.limits.toml`, `penflash_latch_row.toml`), and `penflash_core.toml` checks the abutted core.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.71 to 1.89 V |
| VDDD, VSSD | supply | latches, clock driver and logic, 1.71 to 1.89 V |
| VINP, VINN | input | held sample, 0.4 Vpp differential full scale, common mode 1.10 to 1.20 V |
| VREFP, VREFN | input | ladder ends, 1.45 V and 0.95 V |
| CLK | input | 200 MHz, 50% duty, strobes the latches on its rising edge |
| PD | input | power-down, active high, asynchronous |
| CODE[3:0] | output | binary code, registered on the rising edge of CLK |
| OVR | output | out of range: the sample strobed with CODE lay beyond full scale (Vd >= +200 mV or Vd < -200 mV); registered with CODE, cleared by PD |
| VALID | output | asserted by the wake-up counter, cleared by PD; qualifies CODE and OVR |

PD must be held high until both supplies are within range. The logic has no other reset, so VALID has no meaning before the first release of PD.

The ideal code is clip(floor((VINP - VINN) / 25 mV) + 8, 0, 15). CODE for the sample strobed at rising edge k appears after edge k+2. OVR is set with a code of 15 above full scale and a code of 0 below it. The 17 latch decisions (levels -8 to +8) are captured on the falling edge of the internal clock, when every decision has settled, voted with their neighbours in the following half period and re-registered on the next rising edge, so the ones count that gives CODE has a full period. The count keeps a word with one flipped bit within 1 LSB, two flips within two levels of the step within 2 LSB, and any two flips within 3 LSB. After PD is released, the release passes two flops on the internal clock and the counter then counts 24 rising edges before VALID rises. VALID therefore rises about 126 ns after the release, 40% past the slowest settling of the buffer output common mode seen after release (90 ns at ss, -40 C, 1.89 V, one of two mismatch seeds, a crossing run outside CI).

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: buffer, ladder, preamplifier, array, latch, dummy latch, latch row, bias, clock driver, supply decoupling, the core and the channel top |
| `bench/` | ngspice decks, the seeded stimulus generator, the scoring of the channel runs, the model's fitting and agreement benches (`model_fit.py`, `agreement.py`, `model/`), the held-sample setup sweep, the replay of the logic on a channel run (`logic_replay.py`), and the logic's own testbenches (`logic/`) |
| `rtl/` | the logic in SystemVerilog |
| `model/` | the behavioural model of the channel, with its FFT scoring |
| `flow/` | synthesis to sky130_fd_sc_hd, conversion of the netlist to kit cells for the power-down bench, and the OpenROAD flow of the logic with its SDC |
| `sizing/` | gm/ID sweeps of nfet_01v8 and pfet_01v8 and their look-up |
| `layout/` | the shared column grid, the gdstk scripts that draw the ladder, the preamplifier array with its averaging ring and the latch row, the script that abuts them into the core, the merge of parallel fingers in the extracted array and latch row (`reduce_fingers.py`, with `extract.toml` for Magic's extraction), and the layout picture |
| `signoff/` | sign-off configurations of the channel, of each drawn block and of the core, locked limits, planted faults and the pending list |
| `tests/` | pytest tests of every measurement the project writes, and of the model |
| `doc/` | datasheet, design review table, design notes, the plot script and the results-table script |

## Verification

Benches are plain ngspice decks in `bench/`. Every input is fed through a source impedance (50 ohm and a 30 fF hold node on VINP and VINN, 50 ohm with 50 ps edges on CLK and PD, 1 ohm and 1 nH on every supply and reference pin, from one include, `bench/supplies.inc`). The macro carries its own damped decoupling on VDDA and VDDD (`spice/penflash_decap.spice`). Held samples and common-mode steps of +/-50 mV about 1.15 V are seeded PWL sources written by `bench/stimulus.py`. Every record steps its input common mode at each sample, except the short `settle` record, which holds it so that the common-mode settling it prints is the loop's own. The logic runs from its RTL after each transient (`bench/logic_replay.py`): Icarus replays every crossing of half the logic supply by the latch outputs, the internal clock and PD, at the transient's own time points, and CODE, OVR and VALID come back on the record's time grid. Nothing in the channel reads the logic's outputs, so the replay gives the logic's response to the same latch outputs that a co-simulation would; inside ngspice, d_cosim's bridges cut a time step at every crossing and doubled the channel's time points. On the tt record the two ways gave the same 64 codes but one, a sample 0.9 mV from level -7, which the changed time steps tip. In `pd` the synthesised sky130_fd_sc_hd netlist runs as kit transistors so that its leakage counts. A bench prints its figures only when it has measured its whole record, and the scoring in `bench/score.py` and `bench/array_offset.py` fails on a missing or garbled waveform file.

Six planted faults, each a patch applied to a copy, must be caught: a bias resistor drawn ten times too long (`bias_startup` fails), a buffer degeneration resistor drawn twice as wide (the model's `sndr_tt` fails), a wrong pair in one majority gate of the logic (`logic_bench` fails), OVR taken from the +/-7 latches (`logic_bench` fails), an output strap via of the array placed at the other output's column (the array's LVS fails), and one latch's clock via left out of the latch row (the row's LVS fails). The last CI run caught every one.

| Bench | Configuration | Circuit and stimulus | Rows | Runs in CI | Time in CI, all runs | Time a channel cycle |
|---|---|---|---|---|---|---|
| offset | channel, array | ladder, extracted array, bias; DC sweep of the array input | offset_sigma, array_gain, array_tail_margin, array_output_level | 35 and 30 | 416 s and 308 s |  |
| ramp | channel | channel; DC sweep of the same circuit with the clock low, then a 256-sample staircase over 110% of full scale | dnl, inl, ramp_offset, kickback_shift, ovr_transition | 6 | 2,546 s | 1.6 s |
| record | channel | channel; 64 samples of a 31/64 fs sine at 95% of full scale | codes_tt, codes, bubbles, ovr_in_range, power | 3 | 352 s | 1.7 s |
| wake | channel | channel; PD high, released at 20 ns, then 50 samples | wake, valid_time, valid_safe | 3 | 259 s | 1.6 s |
| settle | channel | channel; as wake, 32 samples at a held input common mode | cm_settle, cm_settle_mismatch | 5 | 289 s | 1.6 s |
| pd | channel | channel with the logic as kit cells; PD high, CLK running | pd_current | 3 | 187 s |  |
| bias | channel | bias alone with its loads; supply ramp, and PD release from the clamped state | bias_startup, bias_startup_slow_high | 4 | 9 s |  |
| buffer | channel | buffer with the extracted ladder and array as load; DC at three inputs | buffer_gain, buffer_source_share, cm_error and their supply ends | 50 | 68 s |  |
| cmloop | channel | buffer with the extracted array as load, loop opened at a metal strap (Tian's method) | cm_loop_phase_margin | 3 | 44 s |  |
| model | channel | command; DC sweep and held step of the channel, five strobed bisection passes of all 17 levels on the channel, `.noise` of the channel; then the model's 8192-point FFT | sndr, sndr_tt, sfdr_stretch | 6 | 985 s |  |
| agreement | channel | command; the model bench's fit, then the 128-sample sine and 34 probes about the fitted thresholds on the channel; the model and an ideal quantizer on the same samples | model_agreement, model_probes | 2 | 749 s |  |
| logic | channel | command; Icarus testbench of every 17-bit word with up to two flips against the count of the true word, PD at twelve phases, and the reset test | logic_bench, logic_reset, encoder_one_flip, encoder_two_flip_near, encoder_two_flip | 1 | under 1 s |  |
| flow | channel | command; ORFS on sky130hd, slow and fast libraries, 5% derate | flow_setup, flow_hold, flow_violations, logic_area | 1 | 74 s |  |
| rails | array | schematic preamplifiers on the drawn rail resistance, fed from both ends | array_rail_tail_ratio, array_rail_gain | 3 | 44 s |  |
| caps | array | reads the extracted array | array_output_cap_imbalance | 1 | under 1 s | |
| ladder | ladder | extracted ladder; operating point | ladder_tap_error | 30 | 7 s |  |
| latch | latch row | extracted latch row; threshold search of the level 0 latch, then 1 mV decisions | latch_row_offset_sigma, latch_delay, latch_delay_slow | 13 | 619 s |  |
| core_caps | core | reads the extracted core | core_output_imbalance | 1 | under 1 s | |

Times are the wall time of each run folder in the CI run above, in which every ngspice run has one thread and eight run at a time on eight cores; a channel cycle's time includes about 12 s of netlist expansion a run, and the ramp's includes its DC sweep. The planted buffer fault reran the model bench twice more, in 175 s for all four faults of the channel. The whole run took 21.4 minutes of wall time and 121.7 CPU minutes of user time (and 1.6 of system time) for `.ci/run` and every process under it, measured with `/usr/bin/time` on a fresh clone with an empty HOME, against the budget of 150 CPU minutes. A 2-core machine would need about 61 minutes of wall time. The run before it, of commit 76fa8c6, with the buffer fault aimed at the SNDR row of all three corners, took 150.5 CPU minutes, because that fault reran the model bench six times (design notes, Simulation time). It gave 493 passed tests with one listed miss. A last CI run, of commit 498f493, which shares the held-sample and sweep code among the benches without changing their behaviour, gave the same value for every row, SIGNOFF PASS for the same four configurations, and 497 passed tests with one listed miss, in 128.0 CPU minutes of user time (1.7 of system time) and 23.2 minutes of wall time. The CI run of commit 2f3dbed, which changed documents alone, passed with the same verdicts, the same results table and 497 passed tests with one listed miss, on a machine of eight 2.0 GHz virtual cores, in 294.3 CPU minutes of user time (2.5 of system time) and 53.9 minutes of wall time, over the budget of 150. There one tt run of the 64-sample record took 279 s alone, against about 117 s a run in the CI run of f3d14e2, so the simulations ran about 2.4 times slower; the budget holds only on a machine as fast as that of the earlier runs, and stands in `signoff/pending`.

The crossings of the specification's ranges (ss at -40 C and 1.89 V, ff at 85 C and 1.71 V, resistor corners against transistor corners, input CM at 1.10 and 1.20 V) run outside CI from `bench/crossings.toml`, and their figures are in the design notes. The supply crossings of ss_cold and ff_hot are also rows for the buffer gain, the CM error, the load sources' share, the bias start-up, the tail margin and the output level.

## Tools

ngspice 45, Icarus Verilog, Yosys, Magic, netgen and KLayout (called by `signoff` for DRC, LVS and extraction), the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy, scipy, pytest, gdstk and matplotlib, and `signoff`. `.ci/run` installs the Python packages (numpy, scipy, pytest, gdstk, and matplotlib for the plot scripts) and the Debian packages it uses.
