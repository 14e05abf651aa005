# PENFLASH

PENFLASH is a 4-bit, 200 MS/s flash quantizer channel for SKY130, delivered as a transistor-level hard macro. It is the back end of one lane of a time-interleaved digitizer: an upstream sampler hands it a held differential sample, and it returns a binary code every clock from 1.71 to 1.89 V and from -40 to 85 C. The channel has no trim. Its offsets are held down by a resistive averaging network across an array of 21 preamplifiers, in the manner of the channel described in "A 40-GHz-Bandwidth, 4-Bit, Time-Interleaved A/D Converter Using Photoconductive Sampling" (Nathawad et al., IEEE Journal of Solid-State Circuits, 2003, Section IV).

```
VINP/VINN ──► BUFFER ──► BUFP/BUFN ──► PREAMP j=-10..+10 ──► AVERAGING RING ──► LATCH j=-7..+7 ──► T[14:0] ──► LOGIC ──► CODE[3:0], VALID
 (held)      gain 2       ▲ CM loop to R(0)        ▲                                   ▲                            ▲
VREFP ──► PD switch ──► LADDER R(-10)..R(+10) ─────┘           CLK ──► NAND(CLK, not PD) ──► clock driver ──┴────────────┘
VREFN ──► balance R ──┘      BIAS (constant-gm, start-up, PD collapse) ──► every tail
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads and junction areas) in the CI run of `signoff run signoff/penflash.toml` made on 2026-12-22, which leaves the same table in `build/signoff/penflash/spec/table.md`. A range is the spread over the mismatch seeds of that corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Offset sigma after averaging, mean of 10 seeds (mV) | 10 (stretch 7) | 5.04 | 5.05 | 5.20 | met on the schematic; the array is not drawn yet |
| Peak DNL, 256-sample ramp, 2 seeds (LSB) | 0.7 | 0.17 to 0.19 | 0.16 to 0.21 | 0.21 to 0.31 | met |
| Peak INL, endpoint, 2 seeds (LSB) | 0.6 | 0.22 to 0.30 | 0.19 to 0.36 | 0.30 to 0.31 | met |
| Codes beyond 1 LSB, 64-sample record | 0 | 0 | 0 | 0 | met |
| Thermometer words with a bubble, 64-sample record | 0 | 0 | 0 | 0 | met |
| Active power (mW) | 16 | 6.22 | | | met |
| Power-down current, all supply and reference pins (uA) | 2 | 0.010 | 0.012 | 0.111 | met |
| Release of PD to codes within 1 LSB (ns) | 200 | 15 | 20 | 10 | met |
| Release of PD to VALID (ns) | 200 | 146.3 | 146.5 | 146.3 | met |
| Wrong codes while VALID is asserted | 0 | 0 | 0 | 0 | met |
| Bias start-up (ns) | 200 | 46.8 | 53.4 | 39.8 | met |
| CM loop phase margin (deg) | 60 | 73.8 | 72.7 | 74.7 | met |
| Buffer output CM less R(0) (mV), project row | +/-20 | 1.0 | 7.6 | -5.7 | met |
| Array gain at the thresholds, 10 seeds, project row | 1.8 | 1.96 to 2.13 | 1.89 to 2.08 | 2.02 to 2.17 | met |
| Latch offset sigma, 10 seeds (mV), project row | 5 | 6.05 | | | missed, listed in `signoff/pending` |
| SNDR and SFDR of the model, model agreement | 23 dB, 1.5 dB | | | | the model is not built yet |
| Logic bench, reset test, flow slack and violations | | | | | not built yet |

The decision time of one latch for a 1 mV input, from the latch bench on the schematic, is 526 ps at tt, 962 ps at ss_cold and 386 ps at ff_hot in the CI run (limit 1000 ps, project row).

![Codes of the 64-sample record against the ideal, schematic at tt](doc/record_tt.png)

![Transfer curve from the 256-sample ramp, schematic at tt, no mismatch](doc/ramp_tt.png)

Both plots are drawn by `doc/plots.py` from the nominal `signoff sim` runs of the record and ramp benches at tt (schematic, no mismatch).

Rows not met or not yet built are listed in `signoff/pending`, which CI prints.

## Quick start

On a fresh machine with the PDK under `$PDK_ROOT`, ngspice, Icarus Verilog, Yosys and the `signoff` command installed:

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

The ideal code is clip(floor((VINP - VINN) / 25 mV) + 8, 0, 15). CODE for the sample strobed at rising edge k appears after edge k+2. The latch word is captured on the falling edge of the internal clock, when every decision has settled, and re-registered on the next rising edge, so the encoder has a full period. After PD is released, the release passes two flops on the internal clock and the counter then counts 24 rising edges before VALID rises. The count puts VALID about 40% past the slowest settling of the buffer output common mode seen after release (85 ns at ss, -40 C, 1.89 V).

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

Benches are plain ngspice decks in `bench/`. Every input is fed through a source impedance (50 ohm and a 30 fF hold node on VINP and VINN, 50 ohm with 50 ps edges on CLK and PD, 1 ohm and 1 nH on supplies and references), and CODE and VALID are loaded with 10 fF. Held samples and common-mode steps of +/-50 mV about 1.15 V are seeded PWL sources written by `bench/stimulus.py`. The logic runs from its RTL in d_cosim, except in `pd`, where the synthesised sky130_fd_sc_hd netlist runs as kit transistors so that its leakage counts. A bench prints its figures only when it has measured its whole record, and the scoring in `bench/score.py` and `bench/array_offset.py` fails on a missing or garbled waveform file.

| Bench | Circuit and stimulus | Rows | Runs in CI | CPU of one run | CPU a channel cycle |
|---|---|---|---|---|---|
| offset | ladder, array, bias; DC sweep of the array input | offset_sigma, array_gain | 30 | 10 s | |
| ramp | channel; 256-sample staircase over 105% of full scale | dnl, inl | 6 | about 1,980 s | 7.6 s |
| record | channel; 64 samples of a 31/64 fs sine at 95% of full scale | codes_tt, codes, bubbles, power | 3 | 396 s | 5.8 s |
| wake | channel; PD high, released at 20 ns, then 50 samples | wake, valid_time, valid_safe | 3 | 282 s (before the last power-down fixes) | 5.0 s |
| pd | channel with the logic as kit cells; PD high, CLK running | pd_current | 3 | 172 s | |
| bias | bias alone with its loads; supply ramp, and PD release from the clamped state | bias_startup | 3 | 3 s | |
| cmloop | buffer with its loads, loop opened at a metal strap (Tian's method) | cm_loop_phase_margin, cm_error | 3 | 1 s | |
| latch | clock driver and one latch with 14 dummy loads; threshold search and 1 mV decision | latch_offset_sigma, latch_delay | 13 | 70 s | |

CPU times are the user time of one nominal `signoff sim` run at tt, measured with `/usr/bin/time` while other runs shared the 8 cores, except the ramp's, which is the CPU time of its ngspice process run alone. The channel benches take 5.0 to 7.6 s a channel cycle against a budget of 3 s, so the ramp is the longest bench at about 33 minutes a nominal run. Its mismatch runs in CI finished sooner. The last two whole CI runs took 27 and 32 minutes of wall time on 8 cores, the first of them 202 CPU minutes. On a 2-core machine the same run would take about 100 minutes, close to CI's limit of 120, so the channel's simulation time must come down before CI moves to a smaller machine.

The crossings of the specification's ranges (ss at -40 C and 1.89 V, ff at 85 C and 1.71 V, resistor corners against transistor corners, input CM at 1.10 and 1.20 V) have been run outside CI on the CM loop and the bias generator alone, and their figures are in `doc/design_notes.md`. They are not yet run on the channel or the other blocks, and stand in `signoff/pending`.

## Tools

ngspice 45 (with d_cosim and Icarus Verilog), Yosys, Python 3 with numpy, scipy and pytest, and `signoff`. `.ci/run` installs the Python packages (numpy, scipy, pytest, matplotlib for the plot script) and the Debian packages it uses.
