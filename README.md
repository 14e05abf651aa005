# PENFLASH

PENFLASH is a 4-bit, 200 MS/s flash quantizer channel for SKY130, delivered as a transistor-level hard macro. It is the back end of one lane of a time-interleaved digitizer: an upstream sampler hands it a held differential sample, and it returns a binary code every clock from 1.71 to 1.89 V and from -40 to 85 C. The channel has no trim. Its offsets are held down by a resistive averaging network across an array of 21 preamplifiers, in the manner of the channel described in "A 40-GHz-Bandwidth, 4-Bit, Time-Interleaved A/D Converter Using Photoconductive Sampling" (Nathawad et al., IEEE Journal of Solid-State Circuits, 2003, Section IV).

```
VINP/VINN ──► BUFFER ──► BUFP/BUFN ──► PREAMP j=-10..+10 ──► AVERAGING RING ──► LATCH j=-7..+7 ──► T[14:0] ──► LOGIC ──► CODE[3:0], VALID
 (held)      gain 2       ▲ CM loop to R(0)        ▲                                   ▲                            ▲
VREFP ──► PD switch ──► LADDER R(-10)..R(+10) ─────┘           CLK ──► NAND(CLK, not PD) ──► clock driver ──┴────────────┘
VREFN ──► balance R ──┘      BIAS (constant-gm, start-up, PD collapse) ──► every tail
VDDA, VDDD ──► damped MIM decoupling (local and bulk, on chip)
```

## Results

Every figure below is from the CI run of `signoff run signoff/penflash.toml` made on 2026-12-23 from a clean clone, which leaves the same table in `build/signoff/penflash/spec/table.md`. Every bench that contains the preamplifier array runs on the array extracted from its layout (capacitance only), with schematic latches, buffer, ladder and bias (transistors with junction areas and estimated wire loads). A range is the spread over the mismatch seeds of that corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Offset sigma after averaging, mean of 10 seeds (mV) | 10 (stretch 7) | 3.70 | 3.63 | 3.94 | met on the extracted array |
| Peak DNL, 256-sample ramp, 2 seeds (LSB) | 0.7 | 0.19 to 0.22 | 0.21 to 0.28 | 0.18 to 0.21 | met |
| Peak INL, endpoint, 2 seeds (LSB) | 0.6 | 0.26 to 0.36 | 0.30 to 0.36 | 0.29 to 0.31 | met |
| Codes beyond 1 LSB, 64-sample record | 0 | 0 | 0 | 0 | met |
| Thermometer words with a bubble, 64-sample record | 0 | 0 | 0 | 0 | met |
| Active power (mW) | 16 | 8.16 | | | met |
| Power-down current, all supply and reference pins (uA) | 2 | 0.023 | 0.021 | 0.163 | met |
| Release of PD to codes within 1 LSB (ns) | 200 | 50 | 70 | 40 | met |
| Release of PD to VALID (ns) | 200 | 126.3 | 126.5 | 126.3 | met |
| Wrong codes while VALID is asserted | 0 | 0 | 0 | 0 | met |
| Bias start-up (ns) | 200 | 50.3 | 36.0 | 53.6 | met |
| CM loop phase margin (deg) | 60 | 74.8 | 74.7 | 75.6 | met |
| Buffer gain, project row (and at 1.71 and 1.89 V) | 1.9 to 2.1 | 2.003 | 1.973 (1.973, 2.003) | 2.029 (1.969, 2.029) | met |
| Buffer output CM less R(0) (mV), project row | +/-20 | -6.3 | -9.4 | -3.5 | met |
| CM settled within 20 mV of R(0) after release (ns), project row | 120 | 50.0 | 76.2 (2 seeds: 76.6 to 78.0) | 52.5 | met |
| Least level gain of the array, 10 seeds, project row | 1.8 | 2.05 to 2.25 | 1.86 to 2.10 | 2.19 to 2.37 | met |
| Least tail margin above saturation (mV), project row (and at 1.71 and 1.89 V) | 0 | 65.0 | 71.4 (71.4, 69.6) | 44.6 (47.9, 44.6) | met |
| Lowest preamplifier output level (V), project row (and at 1.71 and 1.89 V) | 1.30 | 1.473 | 1.451 (1.451, 1.619) | 1.489 (1.324, 1.489) | met |
| Latch offset sigma, 10 seeds (mV), project row | 5 | 3.38 | | | met |
| Latch decision for 1 mV (ps), project rows | 1000 (850 at ss_cold) | 496 | 620 | 420 | met |
| SNDR and SFDR of the model, 2 seeds (dB), from a `signoff sim` run at tt | 23 (SFDR 32 stretch) | 25.46 to 25.73 (SFDR 37.4 to 37.8) | | | met at tt; every corner in CI |
| Model SNDR less transistor SNDR, 128-sample sine, 2 seeds (dB), from a `signoff sim` run | 1.5 | 0.89 to 1.12 | | | met |
| Logic bench failures, reset unknowns, flow setup and hold slack (ns), route violations | 0, 0, 0, 0, 0 | 0, 0, 0.589, 0.204, 0 | | | met |

The drawn array passes its own configuration, `signoff run signoff/penflash_array.toml`, with SIGNOFF PASS: Magic and KLayout DRC clean, netgen LVS against `spice/penflash_array.spice`, and an offset sigma of 3.94 mV at worst on the extracted array (10 seeds at each corner). The array is 252.6 x 40.6 um (10,258 um^2), one row of 21 levels in the order -10, +10, -9, +9, ..., -1, +1, 0, with the averaging ring and the load resistors above the transistors. The picture is drawn from the GDS by `layout/plot_layout.py`.

![Preamplifier array as drawn](doc/array_layout.png)

![Codes of the 64-sample record against the ideal, extracted array at tt](doc/record_tt.png)

![Transfer curve from the 256-sample ramp, extracted array at tt, no mismatch](doc/ramp_tt.png)

Both plots are drawn by `doc/plots.py` from the nominal `signoff sim` runs of the record and ramp benches at tt (extracted array, no mismatch).

Three rows hold with less than 15% margin:

- The least level gain of the array is 1.86 for one seed at ss_cold, 3% over its 1.8. The row takes the weakest of 21 levels in every seed, and that seed's weakest level sits 9% under the nominal 2.05 at ss_cold. The array gain divides the latch offset (3.38 mV sigma), so the latch's input-referred share is 1.8 mV at worst.
- The lowest preamplifier output level is 1.324 V at ff, 85 C, 1.71 V, 2% over the 1.30 V down to which the latch has been run. The constant-gm bias raises the tail current when hot, and the load drop is fixed by the gain. The latch decides in 527 ps at that level.
- The buffer gain lies within 1.5% of 2 at every corner and supply end, so it is at least 3.5% from either end of its +/-5% band. The band is the row's, and the spread inside it is 3%.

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

The ideal code is clip(floor((VINP - VINN) / 25 mV) + 8, 0, 15). CODE for the sample strobed at rising edge k appears after edge k+2. The latch word is captured on the falling edge of the internal clock, when every decision has settled, and re-registered on the next rising edge, so the encoder has a full period. After PD is released, the release passes two flops on the internal clock and the counter then counts 24 rising edges before VALID rises. The count puts VALID about 50% past the slowest settling of the buffer output common mode seen after release (85 ns at ss, -40 C, 1.89 V).

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: buffer, ladder, preamplifier, array, latch, bias, clock driver, supply decoupling, and the channel top |
| `bench/` | ngspice decks, the seeded stimulus generator and the scoring of the channel runs |
| `rtl/` | the logic in SystemVerilog and its wrapper for ngspice's d_cosim |
| `flow/` | synthesis to sky130_fd_sc_hd and conversion of the netlist to kit cells for the power-down bench |
| `sizing/` | gm/ID sweeps of nfet_01v8 and pfet_01v8 and their look-up |
| `layout/` | the gdstk script that draws the preamplifier array and averaging ring, and its picture |
| `signoff/` | sign-off configurations of the channel and the drawn array, locked limits, planted faults and the pending list |
| `tests/` | pytest tests of every measurement the project writes |
| `doc/` | design review table, design notes and the plot script |

The behavioural model (`model/`) is not built yet, and is listed in `signoff/pending`.

## Verification

Benches are plain ngspice decks in `bench/`. Every input is fed through a source impedance (50 ohm and a 30 fF hold node on VINP and VINN, 50 ohm with 50 ps edges on CLK and PD, 1 ohm and 1 nH on every supply and reference pin, from one include, `bench/supplies.inc`), and CODE and VALID are loaded with 10 fF. The macro carries its own damped decoupling on VDDA and VDDD (`spice/penflash_decap.spice`). Held samples and common-mode steps of +/-50 mV about 1.15 V are seeded PWL sources written by `bench/stimulus.py`. The wake record holds its input common mode, so that the common-mode settling it prints is the loop's own. The logic runs from its RTL in d_cosim, except in `pd`, where the synthesised sky130_fd_sc_hd netlist runs as kit transistors so that its leakage counts. A bench prints its figures only when it has measured its whole record, and the scoring in `bench/score.py` and `bench/array_offset.py` fails on a missing or garbled waveform file. Two planted faults, each a patch applied to a copy, must be caught: a bias resistor drawn ten times too long (`bias_startup` fails) and misplaced vias in the layout (LVS fails).

| Bench | Circuit and stimulus | Rows | Runs in CI | CPU in CI, all runs | CPU a channel cycle in CI |
|---|---|---|---|---|---|
| offset | ladder, extracted array, bias; DC sweep of the array input | offset_sigma, array_gain, array_tail_margin, array_output_level | 37, and 30 in the array's configuration | 908 s and 754 s | |
| ramp | channel; 256-sample staircase over 105% of full scale | dnl, inl | 6 | 4,725 s | 3.0 s |
| record | channel; 64 samples of a 31/64 fs sine at 95% of full scale | codes_tt, codes, bubbles, power | 3 | 660 s | 3.1 s |
| wake | channel; PD high, released at 20 ns, then 50 samples | wake, valid_time, valid_safe, cm_settle | 5 | 804 s | 2.9 s |
| pd | channel with the logic as kit cells; PD high, CLK running | pd_current | 3 | 146 s | |
| bias | bias alone with its loads; supply ramp, and PD release from the clamped state | bias_startup | 3 | 6 s | |
| buffer | buffer with the extracted array as load and the ladder; DC at three inputs | buffer_gain | 7 | 19 s | |
| cmloop | buffer with its loads, loop opened at a metal strap (Tian's method) | cm_loop_phase_margin, cm_error | 3 | 9 s | |
| latch | clock driver and one latch with 14 dummy loads; threshold search and 1 mV decision | latch_offset_sigma, latch_delay | 13 | 616 s | |

The CPU figures in this table are from the CI run of the previous netlists. The CI run of 2026-12-23 on a clean clone of the present netlists, with the model, agreement, logic and flow benches added and the machine to itself, took 22.4 minutes of wall time on 8 cores and 145.2 CPU minutes (user time of `.ci/run` and every process under it), within the budget of 150, so about 73 minutes of wall time on 2 cores. It gave SIGNOFF PASS for both configurations and 245 passed tests with one listed miss. The record deck at tt takes 168 s alone on a quiet machine (2.4 CPU s a channel cycle, against 3 s), after the ladder end decoupling described in the design notes. The per-bench figures of the new run are not yet in this table.

The crossings of the specification's ranges (ss at -40 C and 1.89 V, ff at 85 C and 1.71 V, resistor corners against transistor corners, input CM at 1.10 and 1.20 V) run outside CI from `bench/crossings.toml`, and their figures are in the design notes. The supply crossings of ss_cold and ff_hot are also rows of `signoff/penflash.toml` for the buffer gain, the tail margin and the output level.

## Tools

ngspice 45 (with d_cosim and Icarus Verilog), Yosys, Magic, netgen and KLayout (called by `signoff` for DRC, LVS and extraction), Python 3 with numpy, scipy, pytest and gdstk, and `signoff`. `.ci/run` installs the Python packages (numpy, scipy, pytest, gdstk, and matplotlib for the plot scripts) and the Debian packages it uses.
