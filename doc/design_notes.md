# Design notes

Each entry is a failure met while designing PENFLASH, with its cause and the fix taken. Figures come from `signoff sim` runs of the schematic unless an entry says otherwise.

## Bias generator

- **Unit current differed between plain ngspice and sign-off.** A plain `ngspice -b` run does not load the kit's `ngbehavior=hsa` setting, and without it an nf=4 device carried 16% more current per finger than a single unit (10.95 uA against 9.95 uA). We tune every block under `signoff sim` only, and build the bias diode and mirror from separate unit instances.
- **False stable state at ss_cold.** The first start-up kick tied PBIAS to NBIAS, which held both near 0.62 V with 0.19 uA a unit. The kick now pushes NBIAS up from VDDA and pulls PBIAS down through a separate device.
- **Slow recovery after power-down.** A 40 uA core took 88 ns to recharge NBIAS with 3 pF of tail gates. The core now runs at 80 uA with a mirror ratio of 8, which gives about 47 ns at tt and 53 ns at ss_cold.

## Buffer

- **Gain of 1.67 instead of 2.** The sizing tables are swept with no source-to-body voltage, so 2/gm came out near 470 ohm rather than 250 ohm. The degeneration resistor was cut from 950 to 736 ohm.
- **Low CM loop gain at ff, 85 C, 1.71 V.** With 35 fixed and 15 loop-driven unit tails the loop-driven tails nearly switched off, leaving 18.6 dB of loop gain. The split is now 30 fixed and 20 loop-driven, giving 27.4 dB.
- **Phase margin of 60.8 degrees at ss, -40 C, 1.89 V.** The loop capacitor was raised from 0.65 pF to 0.9 pF, which gives at least 66 degrees at every corner and crossing run.
- **Residual CM error of about 7 mV at ss_cold and ff_hot.** This is a systematic offset of the error amplifier, whose two transistors sit at different drain voltages. The crossed preamplifier pairs cancel a common CM shift to first order, so it was left as it is.
- ngspice does not accept `*` comments at the end of a device line, so trailing comments use `$`.

## Ladder and array

- **No drive for a switch at the 0.95 V end.** At ss, -40 C, 1.71 V a transmission gate at VREFN stays near 2.6 kohm even at 40/80 um, because both devices sit near threshold. Only the VREFP end is switched, by a PMOS with its gate on PD, and the VREFN end gets two parallel res_high_po resistors equal to the switch's 81 ohm. REF_0 stays within 0.4 mV of 1.20 V at the three corners, and the switch resistance remains a gain error only.
- **Pair mismatch too large at L = 0.15 um.** Pairs of 1.7/0.15 um gave 21.6 mV of raw offset and 9.5 mV after averaging, with a gain of 1.7. The pairs moved to 2.9/0.25 um at gm/ID 14, which gives about 5 mV after averaging and a gain of about 2.0.
- **Systematic offset at the outer levels.** At levels +/-7 the pair B tails of the neighbouring levels sit at 0.22 to 0.24 V, at the edge of saturation, so neighbouring gains differ and the outer levels carry a few mV of systematic offset. It is inside the offset row and is not fixed yet.
- **Preamplifier output level at ff, 85 C, 1.71 V.** The constant-gm bias raises the tail current when hot, and the output level falls to 1.31 V, below the latch's 1.35 V input window. The record and ramp rows pass at ff_hot (1.89 V). This crossing is not run on the channel yet.

## Latch

- **Results lost between runs of the latch bench.** Values computed before a `reset` vanished because each run opens a new plot. They are now carried across in ngspice variables.
- **Wrong decisions at +/-1 mV for some seeds.** Returning from a 350 mV input through 8 kohm left about 2 mV unsettled at the next strobe. The bench now steps back from full-scale inputs early in the high phase, which leaves 4.3 ns to settle.
- **Time step moved the threshold.** A 50 ps step shifted the found threshold by 2 mV, so the threshold ramps of the latch bench run at 20 ps.
- **Offset sigma of 4.2 mV in the first sizing.** The cross-coupled pairs contributed a real share, so they moved to L = 0.25 um, which gives 3.7 mV over 12 seeds.
- **Decision of 972 ps at ss_cold.** The path that sets Q passed a 0.42 um PMOS and the stacked NOR PMOS. Widening them to 1.5 um and 3 um gave 798 ps.
- **Latch offset sigma of 6.05 mV under sign-off.** Plain ngspice runs of the latch bench, which lack the kit's hsa setting, gave 3.7 mV over 12 seeds. The sign-off runs give 6.05 mV over 10 seeds at tt (offsets from -8.25 to +8.75 mV), over the latch's 5 mV. The DNL and INL rows, which include the latch offset, are met with 0.31 and 0.36 LSB at worst. Enlarging the input and cross-coupled pairs would slow the decision, which is already 962 ps at ss_cold against 1000 ps, so the row stays open until the corner and mismatch closure.
- **Large kickback, not fixed yet.** The input pair's gate charge kicks the inputs by about 344 mV in common mode and 8 to 13 mV differentially, settling with a time constant of about 0.4 ns, well before the next strobe.

## Channel

- **On-chip decoupling slowed the channel benches.** 20 pF of MIM capacitance on each supply halved the time steps of the first 20 ns of a record run, when the supply inductors ring hardest, but the whole record then took 502 s of CPU against 373 s without it. The lightly damped LC of the package inductance and the decoupling rings for longer at the lower frequency. The channel carries no decoupling for now. A damped decoupling network is to be tried with the layout.
- **The record bench did not finish in 15 minutes.** `tran 5p` also set the largest internal step to 5 ps, so a 20 ns stretch took 4,119 time points. The channel benches now give a 50 ps step and leave the step to the truncation-error control, which takes 1,166 points for the same stretch.
- **The first channel run drew 1.78 mA in power-down at ff_hot.** With NBIAS clamped, the buffer's CM amplifier had no tail current, its PMOS mirror floated CTRL up, and the loop tails turned fully on. PD now holds CTRL at VSSA. Holding CTRL low then drew 54 uA from the mirror through the amplifier pair, so PD also opens the mirror's supply with an hvt header. The pd bench then read 0.11 uA at ff_hot.
- **VDDD leaked 3.6 uA in power-down at ff_hot.** The latch's output inverters and SR latch used standard pfets, which leaked about 0.25 uA a latch while held in reset. Those pfets are now hvt devices, and VDDD reads 0.06 uA with the logic as kit cells.
- **The offset bench spent most of its time in gmin stepping.** With the 15 latches held in reset in the DC sweep, a run took 110 s, against 28 s without them. A latch in reset draws no gate current, so it loads nothing at DC, and the offset bench now leaves the latches out. The sweep step also went from 1 mV to 4 mV, since the crossings are interpolated on smooth curves. A run now takes about 10 s.

## Crossings run so far

The cmloop and bias benches were run once outside CI on the schematic at two crossings of the specification's ranges.

| Bench | ss, -40 C, 1.89 V | ff, 85 C, 1.71 V |
|---|---|---|
| cmloop phase margin | 66.4 deg | 83.5 deg |
| cmloop output CM less R(0) | 2.5 mV | -4.3 mV |
| cmloop loop gain | not recorded | 27.4 dB |
| bias start-up | 56.5 ns | 41.4 ns |

Both blocks work at these crossings. The bias start-up at ss, -40 C, 1.89 V is the slowest seen, and stays well inside the 200 ns row.
