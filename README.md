# PENFLASH

PENFLASH is a 4-bit, 200 MS/s flash quantizer channel for SKY130, delivered as a transistor-level hard macro. It is the back end of one lane of a time-interleaved digitizer: an upstream sampler hands it a held differential sample, and it returns a binary code every clock from 1.71 to 1.89 V and from -40 to 85 C. The channel has no trim. Its offsets are held down by a resistive averaging network across an array of 21 preamplifiers, in the manner of the channel described in "A 40-GHz-Bandwidth, 4-Bit, Time-Interleaved A/D Converter Using Photoconductive Sampling" (Nathawad et al., IEEE Journal of Solid-State Circuits, 2003, Section IV).

```
VINP/VINN ──► BUFFER ──► BUFP/BUFN ──► PREAMP j=-10..+10 ──► AVERAGING RING ──► LATCH ROW j=-8..+8 ──► T[14:0] ──► LOGIC ──► CODE[3:0], VALID
 (held)      gain 2       ▲ CM loop to R(0)        ▲                           (+/-9, +/-10 dummies)             ▲
VREFP ──► PD switch ──► LADDER R(-10)..R(+10) ─────┘           CLK ──► NAND(CLK, not PD) ──► clock tree ──┴───────────────┘
VREFN ──► balance R ──┘      BIAS (constant-gm, start-up, PD collapse) ──► every tail
VDDA, VDDD ──► damped MIM decoupling (local and bulk, on chip; the latch row's local part drawn over it)
         └──────────── drawn comparator core: ladder, array and latch row ────────────┘
```

## Results

Every figure below is from the CI run of `.ci/run` on 2026-12-23 from a clean clone of commit bf4ee4a, which gave SIGNOFF PASS for both configurations and left the full table in `build/signoff/penflash/spec/table.md`. The datasheet (`doc/datasheet.md`) gives every row with its source, the timing, the power-up rule and the main curves. Every bench that contains the preamplifier array runs on the array extracted from its layout (capacitance only), with schematic latches, buffer, ladder and bias (transistors with junction areas and estimated wire loads). A range is the spread over the mismatch seeds of that corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Offset sigma after averaging, mean of 10 seeds (mV) | 10 (stretch 7) | 4.51 | 4.51 | 4.64 | met on the extracted array |
| Peak DNL, 256-sample ramp, 2 seeds (LSB) | 0.7 | 0.10 to 0.20 | 0.11 to 0.20 | 0.10 to 0.20 | met |
| Peak INL, endpoint, 2 seeds (LSB) | 0.6 | 0.09 to 0.20 | 0.17 to 0.22 | 0.10 to 0.18 | met |
| Mean shift of the ramp's transitions, 2 seeds (LSB), project row | +/-0.25 | -0.11 to -0.02 | -0.11 to -0.01 | -0.14 to -0.04 | met |
| Codes beyond 1 LSB, 64-sample record | 0 | 0 | 0 | 0 | met |
| Thermometer words with a bubble, 64-sample record | 0 | 0 | 0 | 0 | met |
| Active power (mW) | 16 | 8.16 | | | met |
| Power-down current, all supply and reference pins (uA) | 2 | 0.024 | 0.025 | 0.171 | met |
| Release of PD to codes within 1 LSB (ns) | 200 | 40 | 65 | 35 | met |
| Release of PD to VALID (ns) | 200 | 126.3 | 126.5 | 126.3 | met |
| Wrong codes while VALID is asserted | 0 | 0 | 0 | 0 | met |
| Bias start-up (ns) | 200 | 50.3 | 36.0 | 53.6 | met |
| CM loop phase margin (deg) | 60 | 74.8 | 74.7 | 75.6 | met |
| SNDR of the model near Nyquist, 8192 points, 2 seeds (dB) | 23 | 25.27 to 25.66 | 25.40 to 25.48 | 25.05 to 25.74 | met on the model |
| SFDR of the model near Nyquist, 2 seeds (dB) | stretch 32 | 33.9 to 36.1 | 35.9 to 36.5 | 32.3 to 36.6 | met on the model |
| Model SNDR less transistor SNDR, 128-sample sine, 2 seeds (dB) | 1.5 | 0.005 to 0.075 | | | met |
| Logic bench failures and reset unknowns | 0 and 0 | 0 and 0 | | | met |
| Routed logic setup and hold slack (ns), route violations | 0, 0, 0 | 0.589, 0.204, 0 | | | met |
| Buffer gain, project row (and at 1.71 and 1.89 V) | 1.9 to 2.1 | 2.003 | 1.973 (1.973, 2.003) | 2.029 (1.969, 2.029) | met |
| Buffer output CM less R(0) (mV), project row | +/-20 | -6.3 | -9.4 | -3.5 | met |
| CM settled within 20 mV of R(0) after release (ns), project row | 120 | 50.0 | 76.4 (2 seeds: 74.2 to 78.7) | 52.6 | met |
| Least level gain of the array, 10 seeds, project row | 1.8 | 2.03 to 2.24 | 1.84 to 2.09 | 2.17 to 2.36 | met |
| Least tail margin above saturation (mV), project row (and at 1.71 and 1.89 V) | 0 | 65.0 | 71.4 (71.4, 69.6) | 44.6 (47.9, 44.6) | met |
| Lowest preamplifier output level (V), project row (and at 1.71 and 1.89 V) | 1.30 | 1.472 | 1.450 (1.450, 1.618) | 1.488 (1.324, 1.488) | met |
| Latch offset sigma, 10 seeds (mV), project row | 5 | 3.38 | | | met |
| Latch decision for 1 mV (ps), project rows | 1000 (850 at ss_cold) | 496 | 620 | 420 | met |
| Area of the drawn array and of the routed logic (um^2) | reported | 10,258 and 3,468 | | | reported |

The drawn array passes its own configuration, `signoff run signoff/penflash_array.toml`, with SIGNOFF PASS: Magic and KLayout DRC clean, netgen LVS against `spice/penflash_array.spice`, and the offset rows on the extracted array (10 seeds at each corner). The array is 252.6 x 40.6 um, one row of 21 levels in the order -10, +10, -9, +9, ..., -1, +1, 0, with the averaging ring and the load resistors above the transistors. In each level the two pairs sit on separate diffusions, mirrored, with dummy gates on field oxide, so that both outputs carry the same junction. The picture is drawn from the GDS by `layout/plot_layout.py`.

![Preamplifier array as drawn](doc/array_layout.png)

![DNL and INL from the 256-sample ramp, extracted array at tt, mismatch samples 1 and 2](doc/linearity_tt.png)

The linearity plot and the other curves of the datasheet are drawn by `doc/plots.py` (`make plots`) from the run folders of the same CI run.

Three rows hold with less than 15% margin:

- The least level gain of the array is 1.84 for one seed at ss_cold, 2% over its 1.8. The row takes the weakest of 21 levels in every seed, and that seed's weakest level sits 9% under the nominal 2.05 at ss_cold. The array gain divides the latch offset (3.38 mV sigma), so the latch's input-referred share is 1.9 mV at worst.
- The lowest preamplifier output level is 1.324 V at ff, 85 C, 1.71 V, 2% over the 1.30 V down to which the latch has been run. The constant-gm bias raises the tail current when hot, and the load drop is fixed by the gain. The latch decides in 527 ps at that level.
- The buffer gain lies within 1.6% of 2 at every corner and supply end, so it is at least 3.4% from either end of its +/-5% band. The band is the row's, and the spread inside it is 3%.

The stretch SFDR of the model is 32.3 dB for one seed at ff_hot, 1% over its 32 dB. It gates nothing, and it moves by 2 to 4 dB between seeds with the pattern of level offsets.

The held sample must settle 2.0 ns before the strobing edge at ss_cold (1.5 ns gives 22 wrong codes in the record) and 1.5 ns at ff_hot. The sampler gives 3.5 ns. This comes from `make setup`, recorded in the design notes, and is not a row.

Rows not met or not yet built are listed in `signoff/pending`, which CI prints.

## Quick start

On a fresh machine with the PDK under `$PDK_ROOT`, ngspice, Icarus Verilog, Yosys, Magic, netgen, KLayout and the `signoff` command installed (`make main` also needs the Python packages that `.ci/run` installs):

```
make main        # 64-sample record at tt, printing every code against the ideal
bash .ci/run     # builds everything, runs sign-off on every configuration, then the tests
```

`make test` runs the project's pytest tests alone; `.ci/run` calls it after sign-off.

## Sign-off

The project's sign-off is the `signoff` command, which must be installed on the machine (`signoff help`). Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. The locked limits are in `signoff/penflash.limits.toml`, an unchanged copy of the specification's rows. Benches, cells and the project's own rows are in `signoff/penflash.toml`.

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
| VALID | output | asserted by the wake-up counter, cleared by PD |

PD must be held high until both supplies are within range. The logic has no other reset, so VALID has no meaning before the first release of PD.

The ideal code is clip(floor((VINP - VINN) / 25 mV) + 8, 0, 15). CODE for the sample strobed at rising edge k appears after edge k+2. The latch word is captured on the falling edge of the internal clock, when every decision has settled, and re-registered on the next rising edge, so the encoder has a full period. After PD is released, the release passes two flops on the internal clock and the counter then counts 24 rising edges before VALID rises. VALID therefore rises about 126 ns after the release, 40% past the slowest settling of the buffer output common mode seen after release (90 ns at ss, -40 C, 1.89 V, one of two mismatch seeds, a crossing run outside CI).

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: buffer, ladder, preamplifier, array, latch, dummy latch, latch row, bias, clock driver, supply decoupling, the core and the channel top |
| `bench/` | ngspice decks, the seeded stimulus generator, the scoring of the channel runs, the model's fitting and agreement benches (`model_fit.py`, `agreement.py`, `model/`), the held-sample setup sweep, and the logic's own testbenches (`logic/`) |
| `rtl/` | the logic in SystemVerilog and its wrapper for ngspice's d_cosim |
| `model/` | the behavioural model of the channel, with its FFT scoring |
| `flow/` | synthesis to sky130_fd_sc_hd, conversion of the netlist to kit cells for the power-down bench, and the OpenROAD flow of the logic with its SDC |
| `sizing/` | gm/ID sweeps of nfet_01v8 and pfet_01v8 and their look-up |
| `layout/` | the shared column grid, the gdstk scripts that draw the ladder, the preamplifier array with its averaging ring and the latch row, the script that abuts them into the core, and the layout picture |
| `signoff/` | sign-off configurations of the channel, of each drawn block and of the core, locked limits, planted faults and the pending list |
| `tests/` | pytest tests of every measurement the project writes, and of the model |
| `doc/` | datasheet, design review table, design notes, the plot script and the results-table script |

## Verification

Benches are plain ngspice decks in `bench/`. Every input is fed through a source impedance (50 ohm and a 30 fF hold node on VINP and VINN, 50 ohm with 50 ps edges on CLK and PD, 1 ohm and 1 nH on every supply and reference pin, from one include, `bench/supplies.inc`), and CODE and VALID are loaded with 10 fF. The macro carries its own damped decoupling on VDDA and VDDD (`spice/penflash_decap.spice`). Held samples and common-mode steps of +/-50 mV about 1.15 V are seeded PWL sources written by `bench/stimulus.py`. Every record steps its input common mode at each sample, except the short `settle` record, which holds it so that the common-mode settling it prints is the loop's own. The logic runs from its RTL in d_cosim, except in `pd`, where the synthesised sky130_fd_sc_hd netlist runs as kit transistors so that its leakage counts. A bench prints its figures only when it has measured its whole record, and the scoring in `bench/score.py` and `bench/array_offset.py` fails on a missing or garbled waveform file.

Four planted faults, each a patch applied to a copy, must be caught: a bias resistor drawn ten times too long (`bias_startup` fails), a buffer degeneration resistor drawn twice as wide (the model's `sndr` fails), a wrong pair in one majority gate of the logic (`logic_bench` fails), and misplaced vias in the layout (LVS fails).

| Bench | Circuit and stimulus | Rows | Runs in CI | Run time in CI, all runs | Run time a channel cycle |
|---|---|---|---|---|---|
| offset | ladder, extracted array, bias; DC sweep of the array input | offset_sigma, array_gain, array_tail_margin, array_output_level | 35, and 30 in the array's configuration | 730 s and 647 s | |
| ramp | channel; 256-sample staircase over 105% of full scale | dnl, inl, ramp_offset | 6 | 3,623 s | 2.3 s |
| record | channel; 64 samples of a 31/64 fs sine at 95% of full scale | codes_tt, codes, bubbles, power | 3 | 498 s | 2.4 s |
| wake | channel; PD high, released at 20 ns, then 50 samples | wake, valid_time, valid_safe, cm_settle | 5 | 636 s | 2.3 s |
| pd | channel with the logic as kit cells; PD high, CLK running | pd_current | 3 | 112 s | |
| bias | bias alone with its loads; supply ramp, and PD release from the clamped state | bias_startup | 3 | 6 s | |
| buffer | buffer with the extracted array as load and the ladder; DC at three inputs | buffer_gain | 5 | 14 s | |
| cmloop | buffer with its loads, loop opened at a metal strap (Tian's method) | cm_loop_phase_margin, cm_error | 3 | 10 s | |
| latch | clock driver and one latch with 14 dummy loads; threshold search and 1 mV decision | latch_offset_sigma, latch_delay | 13 | 627 s | |
| model | command; buffer DC sweep with the extracted array, latch threshold search, `.noise` of one level, held step; then the model's 8192-point FFT | sndr, sfdr_stretch | 6 | 355 s | |
| agreement | command; 128-sample sine on the channel without the logic, DC sweep of the same circuit, latch and noise runs; then the model on the same record | model_agreement | 2 | 470 s | |
| logic | command; Icarus testbench of every word with up to two bubbles, PD at twelve phases, and the reset test | logic_bench, logic_reset | 1 | 1 s | |
| flow | command; ORFS on sky130hd, slow and fast libraries, 5% derate | flow_setup, flow_hold, flow_violations, logic_area | 1 | 60 s | |

Run times are the wall time of each run folder in the CI run above, in which every ngspice run has one thread and eight run at a time on eight cores. The whole run took 21.2 minutes of wall time and 134.6 CPU minutes of user time (and 1.5 of system time) for `.ci/run` and every process under it, with the machine to itself. That is within the budget of 150, so about 68 minutes of wall time on 2 cores. The planted faults take 183 s of it. It gave 257 passed tests with one listed miss.

The crossings of the specification's ranges (ss at -40 C and 1.89 V, ff at 85 C and 1.71 V, resistor corners against transistor corners, input CM at 1.10 and 1.20 V) run outside CI from `bench/crossings.toml`, and their figures are in the design notes. The supply crossings of ss_cold and ff_hot are also rows of `signoff/penflash.toml` for the buffer gain, the tail margin and the output level.

## Tools

ngspice 45 (with d_cosim and Icarus Verilog), Yosys, Magic, netgen and KLayout (called by `signoff` for DRC, LVS and extraction), the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy, scipy, pytest, gdstk and matplotlib, and `signoff`. `.ci/run` installs the Python packages (numpy, scipy, pytest, gdstk, and matplotlib for the plot scripts) and the Debian packages it uses.
