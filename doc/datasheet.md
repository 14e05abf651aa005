# PENFLASH datasheet

PENFLASH is a 4-bit, 200 MS/s flash quantizer channel for SKY130, delivered as a transistor-level hard macro. It is the back end of one lane of a time-interleaved digitizer. An upstream sampler holds a differential sample on VINP and VINN, and PENFLASH returns its binary code two clock edges later, from 1.71 to 1.89 V and from -40 to 85 C, with no trim. A power-down pin stops the channel between bursts and a VALID flag marks the codes after wake-up.

The input is amplified by 2 in a degenerated buffer and compared against a res_high_po reference ladder by 21 preamplifiers. Their outputs are joined by a res_high_po averaging ring, which divides the offset of each level among its neighbours, and levels -8 to +8 drive StrongARM latches. The 15 main levels give the thermometer word, which a bubble-correcting encoder turns into CODE, and the latches at +/-8 give the overrange flag OVR.

```
VINP/VINN ──► BUFFER ──► BUFP/BUFN ──► PREAMP j=-10..+10 ──► AVERAGING RING ──► LATCH j=-8..+8 ──► T(-8..+8) ──► LOGIC ──► CODE[3:0], OVR, VALID
 (held)      gain 2       ▲ CM loop to R(0)        ▲                                   ▲                            ▲
VREFP ──► PD switch ──► LADDER R(-10)..R(+10) ─────┘           CLK ──► NAND(CLK, not PD) ──► clock driver ──┴────────────┘
VREFN ──► balance R ──┘      BIAS (constant-gm, start-up, PD collapse) ──► every tail
VDDA, VDDD ──► damped MIM decoupling (local and bulk, on chip)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | buffer, ladder, preamplifiers and bias |
| VDDD, VSSD | supply | latches, clock driver and logic |
| VINP, VINN | input | held differential sample |
| VREFP, VREFN | input | ladder ends, driven from outside the macro |
| CLK | input | sample clock, the latches strobe on its rising edge |
| PD | input | power-down, active high, asynchronous |
| CODE[3:0] | output | binary code, registered on the rising edge of CLK |
| OVR | output | the sample strobed with CODE lay beyond full scale, registered with CODE, cleared by PD |
| VALID | output | asserted by the wake-up counter, cleared by PD; qualifies CODE and OVR |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.71 | 1.80 | 1.89 | V |
| Junction temperature | -40 | 25 | 85 | C |
| Differential input full scale, VINP - VINN | -0.2 | | 0.2 | V |
| Input common mode | 1.10 | 1.15 | 1.20 | V |
| VREFP | | 1.45 | | V |
| VREFN | | 0.95 | | V |
| CLK frequency | | 200 | | MHz |
| CLK duty cycle | | 50 | | % |
| Load on CODE, OVR and VALID | | 10 | | fF |

The figures below were taken with every input driven through a source impedance: 50 ohm onto a 30 fF hold node on VINP and VINN, 50 ohm with 50 ps edges on CLK and PD, and 1 ohm with 1 nH on every supply and reference pin. The held sample moves its common mode by up to 50 mV at each sample. The three corners are tt (1.80 V, 25 C), ss_cold (ss devices, high resistors and capacitors, 1.71 V, -40 C) and ff_hot (ff devices, low resistors and capacitors, 1.89 V, 85 C).

## Transfer function

With Vd = VINP - VINN, the ideal code is clip(floor(Vd / 25 mV) + 8, 0, 15). The 15 thresholds lie at j x 25 mV for j = -7 to +7, and the ladder tap R(j) = (VREFP + VREFN)/2 + j x 25 mV sets each of them after the buffer's gain of 2. The LSB is 25 mV at the input and 50 mV at the comparator inputs, where every offset below is referred. Inputs beyond full scale give code 0 or 15, with OVR set. Two more latches, at -200 mV and +200 mV (levels -8 and +8), decide the overrange flag, so OVR is set when Vd >= +200 mV or Vd < -200 mV and is registered with the sample's CODE. The buffer holds its output common mode at R(0), so the input common mode is free within its range.

From the 256-sample ramp over 110% of full scale with two mismatch seeds at each corner, the mean shift of the 15 transitions from their ideal inputs (the offset error) is +0.04 to +0.20 LSB, and the endpoint gain error is -0.9% to +5.0%. With the ramp's random input common mode, the OVR transitions lie -0.21 to +0.06 LSB from -200 mV and +0.01 to +0.49 LSB from +200 mV. At ss_cold, in ramps run outside CI on the channel with the extracted ladder, array and latch row and the common mode alternating each sample, samples near the top of the common-mode range have left OVR clear more than 0.5 LSB above +200 mV. These are the `ramp_offset` and `ovr_transition` rows and the ramp bench's `gain_error_pct`, `ovr_low_lsb` and `ovr_high_lsb` figures of the CI run named under Results.

The encoder votes each latch decision with its two neighbours and counts the ones of levels -7 to +7. Against the count of the true thermometer, its worst code error is 1 LSB for a word with one flipped bit, 2 LSB for two flips within two levels of the step, and 3 LSB for any two flips (logic bench, every 17-bit word). No transistor record at any corner has shown a bubble.

## Timing

| Parameter | Value | Source |
|---|---|---|
| Held sample settled before the rising edge of CLK that strobes it | at least 2.0 ns | `make setup` on the netlists of bf4ee4a, schematic with the extracted array |
| Latency | CODE for the sample strobed at rising edge k is registered at edge k+2 | RTL |
| CODE read after the registering edge in every channel bench | 2.5 ns | channel benches |
| Latch decision after the internal clock edge, 1 mV input | 497 to 743 ps | latch bench, extracted latch row |
| Setup and hold slack of the routed logic, latch decision times at its inputs and the 2.5 ns read at CODE | 0.596 ns and 0.207 ns | flow bench, routed logic at the kit's ss, -40 C, 1.60 V and ff, -40 C, 1.95 V libraries, 5% derate |
| PD asserted to CODE and VALID cleared | asynchronous | RTL |
| PD released to codes within 1 LSB | 40 ns on the wake bench's record, not a bound | wake bench |
| PD released to VALID | 125.4 to 125.6 ns | wake bench |

The held value must settle 2.0 ns before the rising edge that strobes it. At ss_cold a held value that moves 2.0 ns before the edge still gives a clean 64-sample record and 1.5 ns gives 22 codes beyond 1 LSB, while ff_hot stays clean down to 1.5 ns (design notes, Held-sample setup). The upstream sampler changes its held value 3.5 ns before the edge, which leaves 1.5 ns of margin.

The latches evaluate while the internal clock is high and reset while it is low. The logic captures the thermometer word on the falling edge of the internal clock and re-registers it on the next rising edge, so CODE follows the sample by two edges. The channel benches run the logic from its RTL on the internal clock, and the routed logic is timed from that clock in the flow. The delay of the clock driver from the CLK pin is inside the transistor runs but has not been combined with the routed logic's delays in one run.

## Power-up and power-down

PD must be held high until both supplies are within range. It is the logic's only reset, so VALID has no meaning before the first release of PD.

While PD is high, the bias lines are pulled to their off rails, the ladder is opened at its VREFP end, the internal clock is held low so the latches sit in reset, and CODE, VALID and the wake-up counter are cleared. CLK may keep running. The current from every supply and reference pin together is then at most 0.39 uA (ss_cold).

After PD falls, the bias restarts within 54 ns, and the buffer's output common mode settles within 20 mV of R(0) within 76 ns at the three corners. At ss, -40 C, 1.89 V, a crossing run outside CI, it takes up to 90 ns with mismatch. On the wake bench's record, codes are within 1 LSB from 40 ns at the three corners, and from 65 ns at that crossing. Until the buffer's output common mode has settled, a large input can still give a code more than 1 LSB off, and records with other inputs, run outside CI on the channel with the extracted ladder, array and latch row, have shown such codes from samples strobed later than 40 ns at tt. Use codes once VALID is asserted. The release passes two flops on the internal clock, and the counter then counts 24 rising edges before VALID rises, about 126 ns after the release. The wake-up plot below shows one release at tt.

## Power

| Pin | Current at tt (mA) |
|---|---|
| VDDA | 4.74 |
| VDDD | 1.44 |
| VREFP, into the ladder | 0.049 |

The channel draws 11.15 mW at tt and 200 MS/s, from the record bench of the CI run named under Results. At the crossings of the ranges it draws from 9.58 mW (ss, -40 C, 1.89 V) to 13.15 mW (ff, 85 C, 1.71 V), from `signoff sim bench/crossings.toml record` runs outside CI on the netlists of commit b16b361, with the extracted ladder, array and latch row (design notes, Crossings). The other crossing figures in this datasheet come from such runs on the netlists of commit bf4ee4a, schematic with the extracted array.

## Behavioural model

The model quantizes each held input x_k against 17 input-referred thresholds T_j and encodes the decisions as the logic does. Level j fires at sample k when

x_k - (r - s dt_k)(x_k - x_k-1) + n_kj > T_j

The second term is the aperture term: r is the fraction of the previous held step left at the strobe and s its settling rate there, both from a held step through the channel, and dt_k is the strobe's timing error, an estimate of 1 ps rms. The comparator noise n_kj is an estimate from `.noise` of the channel, 1.4 to 2.0 mV rms at level 0's output, divided by each level's gain. The thresholds are strobed on the channel's own netlist at each corner and seed, so they hold the averaged offset, the latch's own offset and the shift that strobing adds (-0.11 to -0.17 LSB at the worst level, -0.03 to -0.04 LSB on average).

| Figure (CI run named under Results) | Seed 1 | Seed 2 |
|---|---|---|
| 128-sample sine at tt, transistors less model SNDR (dB) | 0.05 | 0.108 |
| Probe decisions of 34 that the model gets wrong (limit 1) | 0 | 0 |
| Probe decisions of 34 that an ideal quantizer gets wrong | 15 | 16 |

The probes are held 0.04 LSB either side of each fitted threshold. The SNDR gap alone cannot tell the model from an ideal quantizer at 128 samples, while the probe count can.

## Results

Every row of the specification and every row the project adds, with its limit and its value at each corner. A range is the spread over the mismatch seeds of that corner. The last column says whether the figure comes from the model, the schematic or an extracted layout. Every channel bench runs on the ladder, the array and the latch row extracted from their layouts (capacitance only), the array and the latch row with their parallel fingers merged, with the buffer and bias as schematic transistors with junction areas.

The table is written by `doc/results_table.py` from the values of the CI run of `.ci/run` on 2026-12-24 (commit f3d14e2). The channel's configuration missed `kickback_shift`, which stands in `signoff/pending`.

| Row | Limit | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| Offset sigma after averaging on the extracted array, at the comparator inputs (`offset_sigma`) | at most 10 | mV | 3.944 | 3.973 | 4.058 | extracted array |
| Offset sigma after averaging, stretch goal (`offset_sigma_stretch`) | at most 7 (stretch) | mV | 3.944 | 3.973 | 4.058 | extracted array |
| Peak DNL from a 256-cycle ramp on transistors, fixed mismatch seeds (`dnl`) | at most 0.7 | LSB | 0.1765 to 0.1884 | 0.1388 to 0.2113 | 0.1841 to 0.2451 | buffer and bias schematic, extracted ladder, array and latch row |
| Peak INL from a 256-cycle ramp on transistors, fixed mismatch seeds (`inl`) | at most 0.6 | LSB | 0.2647 to 0.314 | 0.1435 to 0.3521 | 0.1592 to 0.3627 | buffer and bias schematic, extracted ladder, array and latch row |
| Codes more than 1 LSB from ideal, 64 samples at 200 MS/s on transistors, typical (`codes_tt`) | at most 0 | codes | 0 |  |  | buffer and bias schematic, extracted ladder, array and latch row |
| Codes more than 1 LSB from ideal, 64 samples at 200 MS/s on transistors (`codes`) | at most 0 | codes | 0 | 0 | 0 | buffer and bias schematic, extracted ladder, array and latch row |
| Thermometer words with a bubble, 64 samples at 200 MS/s on transistors (`bubbles`) | at most 0 | codes | 0 | 0 | 0 | buffer and bias schematic, extracted ladder, array and latch row |
| Active power from the supply and reference pins at 200 MS/s (`power`) | at most 16 | mW | 11.15 |  |  | buffer and bias schematic, extracted ladder, array and latch row |
| Power-down current from the supply and reference pins together (`pd_current`) | at most 2 | uA | 0.0427 | 0.0167 | 0.3434 | buffer and bias schematic, extracted ladder, array and latch row |
| Power-down release to codes within 1 LSB (`wake`) | at most 200 | ns | 40 | 40 | 40 | buffer and bias schematic, extracted ladder, array and latch row |
| Power-down release to VALID asserted (`valid_time`) | at most 200 | ns | 125.5 | 125.6 | 125.4 | buffer and bias schematic, extracted ladder, array and latch row |
| Codes more than 1 LSB from ideal while VALID is asserted (`valid_safe`) | at most 0 | codes | 0 | 0 | 0 | buffer and bias schematic, extracted ladder, array and latch row |
| Bias generator start-up, worst of supply ramp and power-down release (`bias_startup`) | at most 200 | ns | 50.3 | 35.96 | 53.58 | schematic |
| Phase margin of the buffer output common-mode loop (`cm_loop_phase_margin`) | at least 60 | deg | 64.99 | 67.09 | 63.71 | schematic, extracted array as load |
| SNDR near Nyquist from an 8192-point FFT of the model (`sndr`) | at least 23 | dB | 25.04 to 25.65 | 24.52 to 25.02 | 25.32 to 25.87 | model, fitted to strobed runs of the channel (buffer and bias schematic, extracted ladder, array and latch row) |
| SFDR near Nyquist from an 8192-point FFT of the model, stretch goal (`sfdr_stretch`) | at least 32 (stretch) | dB | 36.9 to 36.92 | 36.3 to 36.37 | 36.81 to 37.77 | model, fitted to strobed runs of the channel (buffer and bias schematic, extracted ladder, array and latch row) |
| Model SNDR against a 128-sample coherent-sine transistor run, same record (`model_agreement`) | at most 1.5 | dB | 0.05 to 0.108 |  |  | buffer and bias schematic, extracted ladder, array and latch row, and model |
| Failed checks of the self-checking logic bench (`logic_bench`) | at most 0 | checks | 0 |  |  | RTL in Icarus |
| Output bits unknown after reset (`logic_reset`) | at most 0 | bits | 0 |  |  | RTL in Icarus |
| Worst setup slack of the routed logic (`flow_setup`) | at least 0 | ns | 0.596 |  |  | routed logic |
| Worst hold slack of the routed logic (`flow_hold`) | at least 0 | ns | 0.207 |  |  | routed logic |
| Routing and DRC violations of the routed logic (`flow_violations`) | at most 0 | violations | 0 |  |  | routed logic |
| Area of the drawn preamplifier array with its averaging network (`array_area`) | reported (stretch) | um2 | 11460 |  |  | drawn array |
| Core area of the routed logic (`logic_area`) | reported (stretch) | um2 | 4723 |  |  | routed logic |
| Worst OVR transition of the ramp from -200 mV or +200 mV, on transistors with the extracted core (`ovr_transition`) | at most 0.5 | LSB | 0.2135 to 0.4205 | 0.2825 to 0.4895 | 0.0625 to 0.2135 | buffer and bias schematic, extracted ladder, array and latch row |
| Samples of the 64-sample record at 95% of full scale flagged out of range (`ovr_in_range`) | at most 0 | samples | 0 | 0 | 0 | buffer and bias schematic, extracted ladder, array and latch row |
| Worst code error over every thermometer word with one flipped bit, against the count of the true word (`encoder_one_flip`) | at most 1 | LSB | 1 |  |  | RTL in Icarus |
| Worst code error over every word with two flipped bits within two levels of the step (`encoder_two_flip_near`) | at most 2 | LSB | 2 |  |  | RTL in Icarus |
| Worst code error over every word with two flipped bits (`encoder_two_flip`) | at most 3 | LSB | 3 |  |  | RTL in Icarus |
| Probe decisions, of 34, that the fitted model gets wrong on the transistor channel (`model_probes`) | at most 1 | decisions | 0 |  |  | buffer and bias schematic, extracted ladder, array and latch row, and model |
| SNDR near Nyquist from an 8192-point FFT of the model, typical corner (`sndr_tt`) | at least 23 | dB | 25.04 to 25.65 |  |  | model, fitted to strobed runs of the channel (buffer and bias schematic, extracted ladder, array and latch row) |
| Mean shift of the ramp's 15 transitions from their ideal inputs, on transistors with the extracted array (`ramp_offset`) | -0.25 to 0.25 | LSB | 0.0527 to 0.1999 | 0.0711 to 0.1953 | 0.0435 to 0.1815 | buffer and bias schematic, extracted ladder, array and latch row |
| Least margin of any preamplifier tail above its saturation voltage, at the thresholds (`array_tail_margin`) | at least 0 | mV | 65.02 | 71.47 | 44.31 | extracted array |
| Tail margin at ss and -40 C with the supply at 1.89 V (`array_tail_margin_slow_high`) | at least 0 | mV |  | 69.7 |  | extracted array |
| Tail margin at ff and 85 C with the supply at 1.71 V (`array_tail_margin_fast_low`) | at least 0 | mV |  |  | 47.54 | extracted array |
| Lowest preamplifier output common mode at a threshold, against the latch's input range (`array_output_level`) | at least 1.3 | V | 1.472 | 1.441 | 1.497 | extracted array |
| Preamplifier output level at ss and -40 C with the supply at 1.89 V (`array_output_level_slow_high`) | at least 1.3 | V |  | 1.608 |  | extracted array |
| Preamplifier output level at ff and 85 C with the supply at 1.71 V (`array_output_level_fast_low`) | at least 1.3 | V |  |  | 1.333 | extracted array |
| Buffer differential gain over full scale, with the array as its load (`buffer_gain`) | 1.9 to 2.1 | V/V | 1.988 to 2.02 | 1.937 to 1.975 | 2.032 to 2.061 | schematic, extracted ladder and array as load |
| Buffer gain at ss and -40 C with the supply at 1.89 V (`buffer_gain_slow_high`) | 1.9 to 2.1 | V/V |  | 1.968 to 2.008 |  | schematic, extracted ladder and array as load |
| Buffer gain at ff and 85 C with the supply at 1.71 V (`buffer_gain_fast_low`) | 1.9 to 2.1 | V/V |  |  | 1.951 to 1.975 | schematic, extracted ladder and array as load |
| Power-down release to the buffer output CM within 20 mV of R(0) at every strobe, before VALID at about 126 ns (`cm_settle`) | at most 120 | ns | 75.89 | 70.5 | 68.28 | buffer and bias schematic, extracted ladder, array and latch row |
| CM settling after power-down release with mismatch, at the slow corner (`cm_settle_mismatch`) | at most 120 | ns |  | 70.62 to 71.65 |  | buffer and bias schematic, extracted ladder, array and latch row |
| Share of the pair current that the PMOS load sources carry (`buffer_source_share`) | at least 0.05 |  |  | 0.133 to 0.2154 |  | schematic, extracted ladder and array as load |
| Buffer output common mode less R(0) at ss and -40 C with the supply at 1.89 V (`cm_error_slow_high`) | -20 to 20 | mV |  | -7.025 to 11.62 |  | schematic, extracted ladder and array as load |
| Buffer output common mode less R(0) at ff and 85 C with the supply at 1.71 V (`cm_error_fast_low`) | -20 to 20 | mV |  |  | -10.49 to 6.254 | schematic, extracted ladder and array as load |
| Bias start-up at ss and -40 C with the supply at 1.89 V (`bias_startup_slow_high`) | at most 200 | ns |  | 31.53 |  | schematic |
| Worst strobed transition of the ramp less its DC crossing from the same circuit (`kickback_shift`) | at most 0.15 | LSB | 0.1199 to 0.2021 | 0.1431 to 0.1797 | 0.1917 to 0.1948 | buffer and bias schematic, extracted ladder, array and latch row |
| Buffer output common mode less R(0), in the closed loop with the array as load (`cm_error`) | -20 to 20 | mV | -8.114 to 9.332 | -10.37 to 8.356 | -6.613 to 10.08 | schematic, extracted ladder and array as load |
| Array gain after averaging at each level's threshold (`array_gain`) | at least 1.8 | V/V | 2.033 to 2.259 | 1.907 to 2.162 | 2.134 to 2.334 | extracted array |

The drawn blocks' own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| Worst ladder tap error, 10 seeds (LSB of 50 mV) | at most 0.05 | 0.006 to 0.0147 | 0.006 to 0.0147 | 0.006 to 0.0147 | extracted ladder |
| Least tail current over largest on the drawn rails | at least 0.95 | 0.9656 | 0.9627 | 0.9655 | schematic preamplifiers on the drawn rail resistance |
| Least level gain on the drawn rails | at least 1.8 | 2.199 | 2.101 | 2.275 | same |
| Worst OUTP less OUTN wire capacitance of the array alone (fF) | at most 0.2 | 0.1966 | | | extracted array |
| Latch offset sigma, 10 seeds (mV) | at most 5 | 2.70 | | | extracted latch row |
| Latch decision for 1 mV (ps) | at most 1000 (850 at ss_cold) | 604.1 | 753.6 | 493.5 | extracted latch row |
| Worst OUTP less OUTN wire capacitance of the core (fF) | at most 0.3 | 0.1996 | | | extracted core |

The ramp's transitions sit 0.04 to 0.20 LSB above their ideal inputs on average, against the project's +/-0.25 LSB, and each strobed transition differs from its DC crossing by up to 0.20 LSB, against 0.15. The difference grows with the level (about -0.1 LSB at the negative levels, up to +0.1 LSB at the positive ones), so the strobed gain is about 3% under the DC gain. DNL and INL hold with wide margin. With the ramp's random input common mode, the OVR transition lies up to 0.49 LSB above +200 mV at ss_cold, where the channel's offset and gain error add at the top of the range. At ss_cold, samples near the top of the common-mode range have left OVR clear more than 0.5 LSB above +200 mV.

## Area

| Part | Size | Source |
|---|---|---|
| Comparator core: ladder, preamplifier array and latch row | 294.8 x 83.9 um (24,737 um^2) | abutted by `layout/penflash_core.py`, DRC and LVS clean |
| Ladder, with the PD switch, balance resistor and end decoupling | 294.8 x 10.5 um (3,095 um^2) | drawn by `layout/penflash_ladder.py` |
| Preamplifier array with the averaging ring | 264.0 x 43.4 um (11,460 um^2) | drawn by `layout/penflash_array.py` |
| Latch row with its clock tree, driver and 9.6 pF of VDDD decoupling | 264.0 x 30.0 um (7,920 um^2) | drawn by `layout/penflash_latch_row.py` |
| Logic | 4,723 um^2 core | routed by the flow bench on sky130_fd_sc_hd |
| Supply decoupling outside the core | 35,100 um^2 of MIM plates (39 plates) | schematic; the plates sit on metal 3 and can cover other blocks |

The buffer, bias generator and bulk decoupling are not drawn, so the macro has no outline yet.

## Curves

![Transfer curve from the ramp](ramp_tt.png)

Codes of the 256-sample ramp bench at tt for mismatch samples 1 and 2, buffer and bias schematic with the extracted ladder, array and latch row.

![DNL and INL from the ramp](linearity_tt.png)

DNL and endpoint INL of the same two runs.

![Model spectrum](spectrum_tt.png)

The model's 8192-point spectrum of a 4093/8192 fs sine at 95% of full scale, tt, mismatch sample 1, with the parameters fitted to strobed runs of the channel at the same seed.

![Offset of each level](offset_tt.png)

Averaged offset of each main level over the 10 mismatch seeds of the offset bench at tt, on the extracted array.

![Wake-up](wake_tt.png)

Release of PD at tt without mismatch, on the wake bench's record: CODE against the ideal, VALID, and the buffer's output common mode less R(0).

![Codes of the 64-sample record](record_tt.png)

The 64-sample record at tt without mismatch, against the ideal codes.

![Comparator core as drawn](core_layout.png)

The drawn core: the ladder folded under the array, the array of 21 levels in the order -10, +10, -9, +9, ..., -1, +1, 0 with its averaging ring and load resistors, and the latch row above it with its clock tree and MIM decoupling. The picture is drawn from the GDS by `layout/plot_layout.py --gds build/layout/penflash_core.gds`.

Every curve except the layout is drawn by `doc/plots.py` from the run folders of the same CI run (`make plots`).

## Limitations

- A word with two flipped bits can leave CODE up to 3 LSB from the true code, and flips at the outer two levels of one end can set OVR falsely. No transistor record at any corner has shown a bubble.
- The crossings of the ranges with resistors against transistors run outside CI. Their figures are in the design notes, Crossings.
- The comparator noise and the clock jitter in the model are estimates, so the model's SNDR is too.
- The model's settling residue comes from a full-scale step and predicts about a third of the threshold movement that a 1 LSB step before a sample leaves (about 0.01 LSB).
