# Design notes

Each entry is a failure met while designing PENFLASH, with its cause and the fix taken. Figures come from `signoff sim` runs of the schematic unless an entry says otherwise.

## Bias generator

- **Unit current differed between plain ngspice and sign-off.** A plain `ngspice -b` run does not load the kit's `ngbehavior=hsa` setting, and without it an nf=4 device carried 16% more current per finger than a single unit (10.95 uA against 9.95 uA). We tune every block under `signoff sim` only, and build the bias diode and mirror from separate unit instances.
- **False stable state at ss_cold.** The first start-up kick tied PBIAS to NBIAS, which held both near 0.62 V with 0.19 uA a unit. The kick now pushes NBIAS up from VDDA and pulls PBIAS down through a separate device.
- **Slow recovery after power-down.** A 40 uA core took 88 ns to recharge NBIAS with 3 pF of tail gates. The core now runs at 80 uA with a mirror ratio of 8, which gives about 47 ns at tt and 53 ns at ss_cold.
- **Start-up branch left on at ss, -40 C, 1.89 V.** The sense device of the kick tripped too close to the operating NBIAS, so KICK sat at 0.88 V and the unit current followed VDDA (9.48 uA against 7.24 uA at 1.71 V). The sense device is now four units wide against a 2 to 4 uA pull-up, which puts the trip at 0.53 to 0.67 V, at least 0.12 V under the operating NBIAS. KICK now reads 3.4 to 9.2 mV in operation at every corner and crossing run.
- **The bias bench could not fail on a false state.** Its guards were NBIAS above 0.3 V, a negative unit current and `abs(i_pd) >= 0`. The bench now prints nothing unless NBIAS is above 0.65 V in both phases, the unit current lies in 6 to 16 uA (7.24 to 13.62 uA over the corners and crossings, 0.19 uA in the false state), KICK is within 5% of VDDA of ground, and the power-down current is under 100 nA. On copies of the netlist, removing the kick pull-down and PBIAS pull-down together, or the sense device, left the bench silent at tt, ss_cold and ff_hot. Removing the kick pull-down alone did not, because the PBIAS pull-down still starts the core.

## Buffer

- **Gain of 1.67 instead of 2.** The sizing tables are swept with no source-to-body voltage, so 2/gm came out near 470 ohm rather than 250 ohm. The degeneration resistor was cut from 950 to 736 ohm.
- **Gain followed supply and temperature.** With fixed tails and a CM loop on part of the tail current, the loop set the pair current to about (VDDA - R(0))/RL, so 2/gm, 39% of the gain's denominator, moved with supply and temperature: 1.79 at ff, 85 C, 1.71 V and 2.18 at ss, -40 C, 1.89 V. The pair current now comes from a beta-multiplier built from fingers of the pair itself (same L, current density and source level), so 2/gm tracks a res_high_po resistor, and the CM loop drives PMOS sources at the loads. The gain is 1.969 to 2.029 over the corners and crossings.
- **Replica core held in its zero state.** The first wake hand-over tied CTRL to the core's PMOS line while the tails were off. The CM amplifier then saw both outputs at VDDA and held that line at the rail, which kept the core off at ss, -40 C, 1.89 V. CTRL now ties to its own diode of load-source fingers (HREF) fed from NBIAS units, and the amplifier's output stage is clamped while the hand-over lasts.
- **Pair current moved 17 to 20% with the supply.** The core's K = 4 device sat with 0.06 to 0.17 V across it. The core PMOS are now lvt at L 2 and the K device has an lvt cascode, so the pair current moves 2.7 to 3.2% over the supply range.
- **Gain compressed at ff, 85 C, 1.71 V.** The 180 um load sources needed 0.3 V with 0.32 V left at the top of the swing. They are now 360 um wide (0.22 V).
- **Slow CM recovery with long core devices.** Core PMOS at L 4 put 5 pF on their gate line and the output CM took 300 ns to settle. They are at L 2, and four PBIAS units push the core while the hand-over lasts.
- **Phase margin of 60.8 degrees at ss, -40 C, 1.89 V** in the first cut. The load-source gates now give the dominant pole, and the margin is 72.5 to 80 degrees over the corners and crossings.
- **Output CM moves with input CM steps.** A 50 mV step of input common mode shifts the output CM by about a third of the step at the next strobe (up to 33 mV for a 92 mV step), and the preamplifiers reject it. The wake record steps its common mode like every other record, and on it the CM error at the strobes reached 24.7 mV long after release (one seed at ss_cold), so a settling time read from it says nothing about the loop. The settling rows read a separate short record (`settle`, 32 samples) that holds its input common mode.
- ngspice does not accept `*` comments at the end of a device line, so trailing comments use `$`.

## Ladder and array

- **No drive for a switch at the 0.95 V end.** At ss, -40 C, 1.71 V a transmission gate at VREFN stays near 2.6 kohm even at 40/80 um, because both devices sit near threshold. Only the VREFP end is switched, by a PMOS with its gate on PD, and the VREFN end gets two parallel res_high_po resistors equal to the switch's 81 ohm. REF_0 stays within 0.4 mV of 1.20 V at the three corners, and the switch resistance remains a gain error only.
- **Pair mismatch too large at L = 0.15 um.** Pairs of 1.7/0.15 um gave 21.6 mV of raw offset and 9.5 mV after averaging, with a gain of 1.7. The pairs moved to 2.9/0.25 um at gm/ID 14, which gives about 5 mV after averaging and a gain of about 2.0.
- **Least level gain of 1.77 at ss, -40 C, with low resistors.** The array_gain row was judged on the mean of the levels, which hid the weakest level, and the ss crossing with low resistors had not been run. With the row on the least level, that crossing gave 1.766 on the extracted array, with 16 mV of tail margin. Widening the pairs from 2.9 to 3.6 um raised gm/ID, lowered their gate drive and gave the tails more room, and the crossing went to 1.910. The first whole CI run then found one mismatch seed at ss_cold with a least level gain of 1.743. At 4.4 um that seed gives 1.906, the ss crossing with low resistors 2.09, and the lowest output level at ff, 85 C, 1.71 V stays at 1.333 V.
- **Outer-level tails at the edge of saturation.** The pair B tails of levels +/-7 sat at 0.22 to 0.24 V. The offset bench now prints the least margin of any tail above its own saturation voltage (from a replica tail at the same bias), and a row holds it above zero at every corner and at both supply ends of ss_cold and ff_hot.
- **Preamplifier output level at ff, 85 C, 1.71 V.** The constant-gm bias raises the tail current when hot, and the output level falls to about 1.33 V. The latch was resized to work from 1.30 to 1.62 V of input common mode (1.62 V is the level at ss, -40 C, 1.89 V), and a row holds the lowest level above 1.30 V.
- **A 0.64 LSB offset from the drawn pair row.** The 64-sample record at tt on the extracted array gave CODE one below the ideal wherever the input sat less than 0.64 LSB above a threshold, on rising and falling samples alike, and the ramp's 15 transitions all sat 11 to 15 mV above their ideal inputs. With the schematic array the record showed no such shift, and the DC offset sweep had shown none either. The pair dummies at both row ends were drawn on diffusion and shorted to OUTN, which left about 8 fF of junction on ON alone. The latch kicks both inputs by about 430 mV in common mode at the strobe, and the unequal capacitance turns part of it into a differential step (8 fF added to ON in the schematic gave 0.75 LSB, 3 fF gave 0.30 LSB). Moving the dummies onto field oxide left 0.17 LSB, from the one end strip that OUTN still had over OUTP. Each pair now sits on its own diffusion, mirrored, so that OUTP and OUTN each carry one shared strip and two end strips, and the record at tt shows no shift (under 0.04 LSB). Endpoint DNL and INL cannot see a shift common to every transition, so the ramp now prints the mean shift of its transitions, and a row holds it within +/-0.25 LSB.
- **Wire loads and junctions estimated twice.** Once the array was drawn, the 20 fF output and 2 fF tail estimates left the schematic, since the channel benches now simulate the capacitance extracted from the layout.

- **Gain and CM error spread with mismatch.** The first rows with mismatch (10 seeds) showed the pair current spreading 5.5% sigma and the CM error 7 mV sigma, to -21 mV at ff, 85 C, 1.71 V, with a one-finger replica. Four replica fingers halved little, because the diode side's threshold mismatch against the 60 mV across the core resistor still dominated. The core now has 16 pair fingers against 64 (3.6% sigma), the resistors are twice as wide and long, and the CM amplifier has W 8 L 2 inputs and an L 2 NMOS mirror (5 mV sigma). Lengthening its PMOS mirrors too took the phase margin to 54 degrees, so they stay at L 1.
- **Phase margin of 43 degrees with the larger CM amplifier inputs.** Their 90 fF of gate against the two 100 kohm sense resistors made a pole near 35 MHz. A 100 fF MIM capacitor across each sense resistor cancels it, and the margin is 64 to 78 degrees over the corners and crossings.
- **Load sources near cut-off at ss, -40 C, 1.89 V.** With the new core the nominal share fell to 0.077 and one seed reached zero. A tail feed of 0.56 of the core current gave 0.06 to 0.15 over 10 seeds there, and the first CI run, whose drawn ladder moved the draws, found one seed at 0.037. The feed is now 0.62 of the core current (0.133 to 0.215 over 10 seeds), with the degeneration lengthened to 9.85 um to keep the gain centred, and a row holds the share above 0.05, the share at which the loop can still pull the output common mode down by the 20 mV of the CM error band.

## Latch

- **Results lost between runs of the latch bench.** Values computed before a `reset` vanished because each run opens a new plot. They are now carried across in ngspice variables.
- **Wrong decisions at +/-1 mV for some seeds.** Returning from a 350 mV input through 8 kohm left about 2 mV unsettled at the next strobe. The bench now steps back from full-scale inputs early in the high phase, which leaves 4.3 ns to settle.
- **Time step moved the threshold.** A 50 ps step shifted the found threshold by 2 mV, so the threshold ramps of the latch bench run at 20 ps.
- **Offset sigma of 6.05 mV under sign-off.** Plain ngspice runs, which lack the kit's hsa setting, gave 3.7 mV; the sign-off runs gave 6.05 mV over 10 seeds. The input pair was 3 um^2 and the cross-coupled nfets referred to the input at about 0.35. The pair is now 13/0.6 um (gm/ID 6) and the cross-coupled nfets 6/0.3 um, which gave 3.38 mV over the same 10 seeds. The drawn row later shortened the cross-coupled nfets to L 0.18 (see Drawn core).
- **Regeneration stalled at ss_cold.** The nfet threshold and a standard pfet threshold add up to about VDDD at -40 C, so the regeneration nodes sat near 0.8 V with both pairs weak (a time constant of about 170 ps). The cross-coupled pfets are lvt devices, which hold no voltage in reset and add no power-down leakage.
- **The NOR output latch cost about 210 ps at ss_cold.** Q waited for QB and then rose through two series hvt pfets. Q and QB are now driven directly from set and reset and held by minimum keepers. The decision at ss_cold went from 962 ps to 620 ps.
- **Hysteresis of 0.2 mV and one wrong first decision.** Gating the Q pull-up from the regeneration node loaded it by the state of Q. The pull-ups now take buffered set and reset, and the threshold moves 0.05 mV between the two previous decisions.
- **Kickback grew with the pair.** The larger pair kicks its inputs by about 434 mV in common mode and 39 mV differentially at tt, against 345 mV and 8 mV before. A softer tail and a longer pair each bought about 10% and cost delay, so the kick was left. It decays before the next strobe.

## Channel

- **Undamped decoupling slowed the channel benches.** 20 pF of bare MIM capacitance on each supply took the whole record from 373 s to 502 s of CPU, because the package inductance and the capacitance rang for longer at a lower frequency. The decoupling is now damped (see the next section).
- **The record bench did not finish in 15 minutes.** `tran 5p` also set the largest internal step to 5 ps, so a 20 ns stretch took 4,119 time points. The channel benches now give a 50 ps step and leave the step to the truncation-error control, which takes 1,166 points for the same stretch.
- **The first channel run drew 1.78 mA in power-down at ff_hot.** With NBIAS clamped, the buffer's CM amplifier had no tail current, its PMOS mirror floated CTRL up, and the loop tails turned fully on. PD then held CTRL at VSSA and opened the mirror's supply. That cure left CTRL at the rail, and after release the output CM sat 100 to 220 mV above R(0) for 40 ns. The present buffer parks CTRL on a replica diode (HREF) until the tails conduct, and the output CM is within 20 mV of R(0) at every strobe 50 to 80 ns after release over the three corners, with and without mismatch. The wake-up count went from 28 to 24 edges, which puts VALID near 126 ns.
- **VDDD leaked 3.6 uA in power-down at ff_hot.** The latch's output inverters and SR latch used standard pfets, which leaked about 0.25 uA a latch while held in reset. Those pfets are now hvt devices, and VDDD reads 0.06 uA with the logic as kit cells.
- **The offset bench spent most of its time in gmin stepping.** With the 15 latches held in reset in the DC sweep, a run took 110 s, against 28 s without them. A latch in reset draws no gate current, so it loads nothing at DC, and the offset bench now leaves the latches out. The sweep step also went from 1 mV to 4 mV, since the crossings are interpolated on smooth curves. A run then took about 10 s.
- **The offset bench took 66 s on the extracted array.** More than half of the sweep points fell back to gmin stepping, on the schematic as well, once the pairs were widened. In the first whole CI run the 67 offset runs of both configurations cost 70 CPU minutes. Steps of 8 mV moved the offset by 0.0002 mV and the least gain by 0.06% against 4 mV, and KLU gave the same figures, so the bench runs both and takes 14 s. The buffer bench needs only the ends and the middle of full scale, and sweeps three points.
- **The power-down bench read 5.7 uA at ss_cold.** The latch outputs are held by symmetric keepers, and the operating point with PD high from the start left all 15 at their mid-rail balance (0.73 V), where the keeper and the logic inputs draw current. No real latch holds that balance. The bench now holds the outputs low with `.ic` while the operating point is found, and reads 0.021 uA at ss_cold and 0.163 uA at ff_hot.

## Simulation time

A channel cycle cost 4 to 7.6 CPU s. Counting accepted and rejected time points with `rusage` on a 120 ns stretch of the tt record showed where it went: at every strobe the latch kickback steps the preamplifier outputs, and the bare 1 nH on each supply and reference pin rings at GHz for the rest of the cycle. With those inductors at 1 pH the stretch took 4,157 accepted and 774 rejected points against 9,735 and 3,853.

The macro now carries the damped decoupling that it would have on silicon (`spice/penflash_decap.spice`): on VDDA 7.3 pF local and 29 pF in series with 10 ohm, on VDDD 14.5 pF local at the latch row and 29 pF in series with 11 ohm, about 40,000 um^2 of MIM. Each damping resistor is the optimum for its bulk-to-local ratio against the 2 nH loop of a pin and its return. The latches' bursts are carried by the undamped local capacitance, so they never flow through a damping resistor, and the VDDD droop at the strobes fell from 120 mV to 30 mV at tt. We also tried a 10 ohm tie between VSSA and VSSD and damped caps on the reference pins. The tie cut another 15% of the points, but the substrate between the two grounds is far more than 10 ohm, so it was not kept.

Two bench settings went with it. The channel decks cap the internal step at 100 ps, where they had 50 ps. The extracted array brings 504 devices and 1,079 coupling capacitors, against 126 devices in the schematic, and doubled the time of a record run (325 s against 157 s). KLU, ngspice's other direct solver, took that back by about a third with the same time points. Every step was checked against the run before it on the same netlist. The record codes and thermometer words at tt were the same sample for sample, and the ramp at tt gave the same codes with DNL and INL of 0.1667 LSB both before and after.

| Change, nominal run at tt | Record CPU (70 cycles) | s a cycle | Ramp CPU (262 cycles) | s a cycle |
|---|---|---|---|---|
| First cut, schematic array, 50 ps step limit | 290 s | 4.15 | 947 s | 3.61 |
| Damped decoupling | 194 s | 2.77 | 652 s | 2.49 |
| Step limit 100 ps | 157 s | 2.24 | 422 s | 1.61 |
| Extracted array, sparse solver | 325 s | 4.64 | | |
| Extracted array, KLU | 202 s | 2.88 | | |

The figures are the user CPU time of ngspice on the deck of one `signoff sim` run, measured with `/usr/bin/time` while other runs shared the cores, so they carry about 10% of noise. The last ramp row also has KLU.

With the core drawn, a channel cycle cost 4.4 to 5.1 CPU s in CI, and CI took 253 CPU minutes. `rusage all` on the first 100 ns of the tt record, with one part of the netlist changed at a time, showed two causes. The logic's d_cosim bridges: with them left out the stretch took 2,574 accepted and 791 rejected time points against 5,473 and 2,074, because every crossing of a latch output, of the internal clock or of PD schedules a digital event that the analog solution must stop at, and each such stop restarts the step small. And the extracted array's fingers: Magic writes each finger as its own transistor, 392 for the schematic's 126, 56 of them dummies with all four terminals on VSSA, and with the schematic array in their place the stretch ran in 22 s against 33 s with the same time points. The fixes:

- The logic runs after the transient (`bench/logic_replay.py`): the decks write the latch outputs, the internal clock and PD at the transient's own time points, and Icarus replays their crossings of half the logic supply in time order through the RTL. No node of the channel reads CODE or VALID, so nothing is lost. On the tt record the two ways gave the same 64 codes but one, a sample 0.9 mV from level -7.
- The channel and the array's and latch row's own configurations simulate Magic's extraction with each device's parallel fingers merged (`layout/reduce_fingers.py`, through the `extracted` key of the configurations, which signoff matches against the schematic): fingers of one model, length and finger width with the same gate, bulk and pair of diffusion nets become one device with nf fingers, whose drain and source areas are the sums of each finger's area on that side, and shorted dummies are left out. Every capacitor stays. The array falls from 392 transistors to 126 and the latch row from 869 to 491. On the offset bench at tt with no mismatch the array's figures were the same to the fourth decimal (offset 1.3265 mV rms, gain 2.2102, tail margin 65.02 mV), and the latch bench gave an offset of -3.25 mV and a delay of 604.13 ps against -3.25 mV and 604.09 ps on Magic's netlist.
- The ramp's DC sweep runs in its own deck again, ahead of the transient, since it was only moved out to keep it away from d_cosim.

| Change, nominal run at tt, quiet machine | Record CPU (70 cycles) | s a cycle |
|---|---|---|
| Drawn core, schematic latch row, d_cosim | 234 s | 3.3 |
| Logic replayed after the transient | 99 s | 1.4 |
| and the extracted latch row and array with merged fingers | 94 s | 1.3 |

These three runs were `signoff sim ... record --corner tt --samples 0` with nothing else running, timed with `time`; they include about 12 s of netlist expansion each.

The whole CI on commit 20ae004 then took 115.5 CPU minutes of user time and 20.9 minutes of wall time on eight cores (253.1 and 38.6 before), with the ramp at 2,875 s over its six runs against 7,952 s (README, Verification).

### Reference pins

The resized latch and the wider preamplifier pairs took some of it back. The latch kicks its inputs harder and has four more devices, and the record deck at tt then took 219 s of CPU alone on a quiet machine (3.1 s a cycle). In the CI run that had the machine to itself, a cycle cost 2.9 to 3.1 s and the whole run 143.5 CPU minutes. An earlier CI run of the same netlists, made while other simulations shared the cores, took 202 CPU minutes, so the CPU cost of a run depends on its neighbours. Setting the inductance of one group of pins to 1 pH on a 120 ns stretch showed where the steps went: the reference pins cut the accepted points from 6,865 to 4,986, VDDD to 5,455 and VDDA to 5,796. The kickback reaches the reference pins through the preamplifiers' reference gates and the ladder. These did not help:

- Damped MIM from VREFP and VREFN to VSSA (1.8 pF local with 7.3 pF through 12 ohm, and twice both through 8 ohm) raised the points to 7,500 and 7,786, because it ties the references to the bouncing VSSA.
- 7.3 pF between VREFP and VREFN cut them by 5%.
- Doubling the local capacitance on VDDD or on VDDA left them within 1%.

The fix is at the ladder ends rather than at the pins. The PD switch at the top and the balance resistors at the bottom (81 ohm each) sit between the pins and the ladder, so MIM on the ladder ends is damped by them against the pin inductance and needs no resistor of its own. We ran the whole record at tt with each variant, four at a time (time points accepted and rejected):

| Variant, whole tt record | Accepted | Rejected | Codes against the present ladder |
|---|---|---|---|
| Present ladder | 21,207 | 8,503 | |
| References at 1 pH, bench only | 15,230 | 5,137 | |
| 15 ohm in series with each reference pin | 20,571 | 8,022 | moved (gain error) |
| 15 ohm in series, 7.3 pF across the pins | 19,660 | 7,565 | moved (gain error) |
| 30 ohm in series, 3.6 pF across the pins | 19,251 | 7,155 | moved (gain error) |
| 3.6 pF across the ladder ends | 20,349 | 7,857 | same |
| 7.3 pF across the ladder ends | 20,359 | 7,862 | same |
| 2 pF from each ladder end to VSSA | 19,013 | 7,447 | same |
| 6 pF from each ladder end to VSSA | 19,554 | 7,592 | same |
| 3.6 pF across the ends, 3 pF from each end to VSSA | 19,192 | 7,281 | same |
| 3.6 pF across the ends, 1 pF from each end to VSSA | 18,600 | 7,137 | same |
| 7.3 pF across the ends, 1 pF from each end to VSSA | 18,587 | 7,088 | same |
| 1.8 pF across the ends, 1 pF from each end to VSSA | 18,624 | 7,138 | same |
| 3.6 pF across the ends, 0.5 pF from each end to VSSA | 18,348 | 6,574 | same |

A series resistor at a pin works as well but takes ladder current and shrinks full scale, so codes near the thresholds moved. The ladder now carries the last variant (`spice/penflash_ladder.spice`, about 2,300 um^2 of MIM). Its charge adds nothing to the power-down current and settles through the 81 ohm ends within a nanosecond of release. The record at tt gives the same codes and thermometer words sample for sample, and its deck took 168 s alone against 187 s on the same quiet machine. The ramp at tt moved by less than 0.04 LSB (DNL 0.1887 and 0.2150 before, 0.1776 and 0.2113 after, INL 0.2547 and 0.3551 before, 0.2243 and 0.3521 after, for its two seeds). Some of the ramp's codes moved by one near the thresholds. The MIM model draws its own mismatch, so three more capacitors change the draws of the devices instanced after them, which we take to be the cause, since the nominal record did not move.

Two bench settings did not help and were not kept. Gear integration in place of the trapezoidal rule took 27,745 accepted points against 21,207. A step limit of 200 ps in place of 100 ps saved about 2%.

### Model fitted from the channel

The strobed search made the model bench cost about 250 CPU s a run, against about 53 s for the block runs it replaced. Each probe cycle takes about 2.3 s, because the probed latch sits at its threshold and regenerates slowly, and five passes over 17 levels are 85 such cycles. The first whole CI run with it, of commit 76fa8c6, took 150.5 CPU minutes. The planted buffer fault was aimed at the SNDR row of all three corners, and a fault reruns its row wherever the row runs, so it ran the model six more times (586 s of wall time for that fault alone). The fault now aims at `sndr_tt`, the same limit at the typical corner with its two seeds, and the next run, of commit f3d14e2, took 121.7 CPU minutes with the same figures. Four passes would save about 40 s a run but leave each threshold within 0.025 LSB, which the probe row cannot afford.

## Model and agreement

The model (`model/penflash_model.py`) quantizes each held input x_k against 17 input-referred thresholds T_j (levels -8 to +8) and encodes the decisions with the logic's own vote and ones count. Level j fires at sample k when

x_k - (r - s dt_k)(x_k - x_k-1) + n_kj > T_j

where r is the fraction of the previous held step left at the strobe, s the rate at which it is still settling there, dt_k the strobe's timing error and n_kj the comparator noise referred to the input by the level's gain A_j. The second term is the aperture term. The upstream sampler holds the input, so the clock's jitter enters only through the residue that is still settling.

| Parameter | Source | Run |
|---|---|---|
| T_j | simulation | five bisection passes of strobed decisions on the channel |
| A_j and the DC crossings | simulation | DC sweep of the channel, clock low |
| r and s | simulation | full-scale held step through the channel, read at the strobe |
| jitter, 1 ps rms | estimate | none, ngspice has no clock noise |
| v_n at level 0's output | estimate | `.noise` of the channel with the latches in reset |

The `model` bench runs all of these at the corner and seed that signoff sets, on the channel's own netlist (buffer, ladder, extracted array and extracted latch row), so every threshold carries the channel's mismatch draw, its latch offsets and the shift that strobing adds. Each bisection pass is one transient with two lead-in samples and one held sample per level, from -8 up, and the decision of that level's latch is read 2.4 ns after its edge. The bracket starts 0.4 LSB either side of the level's DC crossing and ends at 0.025 LSB. A level whose decisions do not bracket fails the bench. The noise is an estimate because ngspice's devices are silent in transient and it has no periodic noise analysis. The latch's own noise during regeneration is not in it.

The `agreement` bench fits the model the same way, then runs the 128-sample sine at 61/128 fs on the channel followed by 34 probes, 0.04 LSB either side of each fitted threshold, at the nominal common mode. It prints the SNDR gap and the number of probe decisions that the model and an ideal quantizer get wrong.

- **The search's draw is the channel benches' own.** Its DC sweep, built as the model bench builds it, gave crossings within 5.7 uV (seed 1) and 0.48 uV (seed 2) of a copy of the ramp deck's DC sweep at tt, while the two seeds differ by 7.2 mV. The two decks instance the channel once through the same harness, and the kit draws mismatch as the devices are read.
- **Strobing moves the thresholds by up to 0.17 LSB.** The strobed thresholds less the DC crossings were -0.030 to -0.040 LSB on average over the three corners and two seeds, and -0.114 to -0.167 LSB at the worst level (model bench, CI run of f3d14e2). The held-step residue r was 0.0013 to 0.0045 and its slope at the strobe 0.0022 to 0.0054 per ns, so 1 ps of jitter moves a strobed input by under 10^-5 of the step. The comparator noise estimate was 1.43 to 2.03 mV rms at level 0's output, about 0.4 mV at the input.
- **The probes separate the model from an ideal quantizer.** The spacing and the limit come from a Monte Carlo (`python3 bench/agreement.py --monte-carlo`, 10^5 draws) over the averaged offset (0.09 LSB sigma), the latch's share (0.04 LSB sigma), a kickback shift with a mean of -0.14 to -0.02 LSB and a slope reaching 0.11 LSB at the ends, the search's last bracket and a repeatability of 0.01 LSB. At 0.04 LSB and at most one miss, a correct model fails in 0.011% of draws and an ideal quantizer passes in none. A model without the latch's share passes in 0.85%, one with another latch draw in 0.02%, and one without the kickback shift in none. The row rests on the repeatability. At 0.02 LSB a correct model would fail in 27% of draws. Probe pairs 0.00625, 0.0125 and 0.025 LSB about the fit, run once outside CI at tt, gave 3 and 1, 0 and 0, and 0 and 0 misses for the two seeds.
- **The residue term is too small for small steps.** It is taken from a full-scale step and predicts about a third of the threshold movement that a 1 LSB step before a probe leaves. That movement is about 0.01 LSB and is covered by the repeatability above.
- **The DC sweeps are slow under the kit's compatibility mode.** With `ngbehavior=hsa`, which signoff sets, each DC point takes about 1,000 Newton iterations, and a run of the buffer and bias alone showed that the buffer causes it. The DC sweeps therefore run at 25 mV steps, half an LSB off every level, and each crossing comes from a cubic through the four nearest points, which agreed with a 4 mV sweep within 2.1 uV. The ramp deck's sweep went from 111 points to 20. The first cubic took its crossing from the polynomial's roots, which came out 0.13 mV wrong on a straight line, whose cubic term vanishes. The crossing is now found by halving between the two sweep points beside it, where the cubic passes through both.
- **The ramp's DC sweep ran at the wrong common mode.** The DC value of the seeded common-mode source was that of the first lead-in sample, 1.125 V at the ramp, which moved the outer crossings by about 0.9 mV. The lead-in now holds the nominal 1.15 V. With it, the ramp at tt gave a kickback shift of 0.120 and 0.202 LSB for the two seeds, against 0.151 and 0.213 before, with the same codes.
- **An ideal 4-bit quantizer does not reach 6.02 N + 1.76 dB.** A full-scale coherent sine through the exact staircase gives 25.59 dB, against 25.84 dB from the uniform-error rule, because at 4 bits the error follows the signal. The model tests check 25.59 dB from an independent sine fit, and keep the 25.8 +/- 0.2 dB case as a listed miss.

## Logic and flow

The logic takes the 17 latch decisions, levels -8 to +8. It captures them on the falling edge of the internal clock, votes each bit with its two neighbours in the following half period (a 1 is assumed below level -8 and a 0 above level +8), registers the corrected word on the rising edge, and counts the ones of levels -7 to +7 over the next full period. CODE is that count, and OVR is corrected +8 or not corrected -8. Both are registered on the rising edge after, so the latency stays two edges. PD clears the word to the in-range word of code 0 (level -8 set), so no OVR follows a wake.

The logic bench (`bench/logic/`) drives every true word, every word with one flipped bit and every word with two, 18 + 306 + 2,448 words, and compares CODE and OVR with the count of the true word, never with a copy of the RTL's rule. It also releases PD at twelve phases of CLK, each after an overrange word, and the reset test starts with every flop unknown. The flow (`flow/run_flow.py`) runs the stock ORFS flow on sky130hd at the ss, -40 C, 1.60 V and ff, -40 C, 1.95 V libraries with a 5% derate. It reads the thermometer's input delay from the latch rows' limits (850 ps at ss_cold, 1000 ps at every corner) and times both corners at 1000 ps, since one SDC serves both. The least input delay is 0 ns, because a latch output cannot move before the edge that starts its decision.

| Words | Worst code error (LSB) | Row |
|---|---|---|
| one flip | 1 | `encoder_one_flip`, at most 1 |
| two flips within two levels of the step | 2 | `encoder_two_flip_near`, at most 2 |
| every two-flip word | 3 | `encoder_two_flip`, at most 3 |

- **Gray decoding and an override at the ends were not bounded.** Gray decoding after the vote gives 14 for code 0 with levels 0 and +1 set. Forcing CODE to 15 whenever corrected +8 is set gave 15 for code 0 with levels +7 and +8 flipped. CODE is now the ones count alone, which is 15 above full scale and 0 below it on every true word.
- **The ones count first missed 5 ns at the slow library.** An adder tree from the kit's full adders took 1.2 to 1.4 ns a stage at ss, -40 C, 1.60 V and missed setup by 3.6 ns. The count is now five groups of three (parity and carry), each set of five counted by a table, and the flow keeps out the cells that are slow at that corner but not in the typical library that synthesis maps from (full adders, three-input XOR and majority, OR and and-or cells, multiplexers, tall stacks). The routed logic then has 0.596 ns of setup slack at the slow corner, set by the vote's half period, and 0.207 ns of hold slack at the fast corner (flow bench, CI run of f3d14e2).
- **OVR on a flipped word is excused only at the ends.** A flip of level -8, -7, +7 or +8 that lies within two levels of the step, or both levels of one end flipped, looks to the end vote like a real step. The bench excuses OVR on those 260 of 2,754 flipped words and on no other.

## Held-sample setup

`make setup` (last run on the netlists of commit bf4ee4a, schematic with the extracted array) runs the 64-sample record with the held sample changing earlier or later before each strobing edge, at ss_cold and ff_hot (`bench/setup_sweep.py`). It is outside CI.

| Update before the edge (ps) | ss_cold | ff_hot |
|---|---|---|
| 3500 | 0 errors, 0 bubbles | 0 errors, 0 bubbles |
| 3000 | 0 errors, 0 bubbles | 0 errors, 0 bubbles |
| 2500 | 0 errors, 0 bubbles | 0 errors, 0 bubbles |
| 2000 | 0 errors, 0 bubbles | 0 errors, 0 bubbles |
| 1500 | 22 errors, 0 bubbles | 0 errors, 0 bubbles |
| 1000 | 45 errors, 0 bubbles | 37 errors, 0 bubbles |
| 750 | 51 errors, 0 bubbles | 48 errors, 0 bubbles |
| 500 | 55 errors, 0 bubbles | 55 errors, 0 bubbles |

The sampler changes the held value 3.5 ns before the edge, so the slow corner has 1.5 ns of margin and the fast corner 2.0 ns.

- **The slow corner had no setup margin.** Before the pair row was redrawn (Ladder and array, above), the record at ss_cold was clean only with the sample held from 3.5 ns before the edge, and 3.0 ns already left one error. The 0.64 LSB offset of that layout had left little room for a sample that had not settled. With the offset gone, the same sweep is clean down to 2.0 ns at ss_cold.

## Crossings

Each block's shortest bench and the channel's record were run once at the crossings of the specification's ranges, with `signoff sim bench/crossings.toml BENCH --corner NAME` (nominal devices, array extracted). The input CM cases run the record at tt with `-D cm=110` and `-D cm=120`, which hold the input common mode at 1.10 V and 1.20 V for the whole record, and the buffer bench at tt with `--at vcm_in=1.10` and `1.20`.

| Bench and figure | ss, -40 C, 1.89 V | ff, 85 C, 1.71 V | ss, -40 C, 1.71 V, R and C low | ff, 85 C, 1.89 V, R and C high |
|---|---|---|---|---|
| buffer gain | 2.003 | 1.969 | 1.973 | 2.028 |
| buffer source share of the pair current | 0.15 | 0.56 | 0.38 | 0.40 |
| cmloop output CM less R(0) (mV) | -3.6 | -11.2 | -12.7 | -0.3 |
| cmloop phase margin (deg) | 80.0 | 75.1 | 76.8 | 72.5 |
| bias start-up (ns) | 31.5 | 59.4 | 44.4 | 54.3 |
| bias unit current (uA), KICK in operation (mV) | 7.59, 6.5 | 13.08, 5.3 | 10.32, 3.4 | 9.54, 9.2 |
| offset, least level gain | 2.131 | 2.248 | 2.042 | 2.357 |
| offset, lowest output level (V) | 1.618 | 1.324 | 1.433 | 1.513 |
| offset, least tail margin (mV) | 69.6 | 47.9 | 43.2 | 86.3 |
| offset sigma, mean of 10 seeds (mV) | | | 4.48 | 4.58 |
| offset, least level gain over 10 seeds | | | 1.852 | 2.177 |
| latch decision (ps) | 489 | 504 | 620 | 420 |
| record, codes beyond 1 LSB and bubbles | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| record, VDDD droop at the strobes (mV) | 40.4 | 37.2 | 30.2 | 47.1 |
| record, power (mW) | 7.00 | 9.62 | 7.78 | 8.51 |
| wake, codes within 1 LSB, CM settled and VALID (ns) | 65, 84.9 and 126.4 | | | |
| wake, 2 seeds, codes within 1 LSB and CM settled (ns) | 60 and 80.9 to 89.7 | | | |

| Input CM held at | 1.10 V | 1.20 V |
|---|---|---|
| record at tt, codes beyond 1 LSB and bubbles | 0 and 0 | 0 and 0 |
| buffer gain at tt, 1.71 / 1.80 / 1.89 V | 1.996 / 2.019 / 2.035 | 1.970 / 1.992 / 2.008 |

The offset, record, wake, buffer and CM loop rows at the crossings and the input CM records were run again on the netlists of commit bf4ee4a, with the final pair row (Ladder and array, above) and the ladder end decoupling (Reference pins, above). The buffer and CM loop figures, and the buffer gains with the input CM held, came out as before. The bias and latch rows are from the final block netlists, which neither change touched. The model and agreement benches have not been run at the crossings. One crossing failed and was mended: the ss crossing with low resistors gave a least level gain of 1.766 on the extracted array before the pairs were widened (Ladder and array, above). The supply crossings of ss_cold and ff_hot are now rows for the buffer gain, the tail margin and the output level, which CI runs. The resistor crossings cannot be rows, because a row's `at` sets supplies and parameters but not the resistor corner, so they stay as runs recorded here.

The ramp and the record were run once more at the four crossings on the netlists of commit 498f493, without mismatch, for the rows added with the overrange flag (`signoff sim bench/crossings.toml ramp|record --corner NAME --samples 0`, schematic buffer and bias with the extracted ladder, array and latch row).

| Ramp and record, no mismatch | ss, -40 C, 1.89 V | ff, 85 C, 1.71 V | ss, -40 C, 1.71 V, R and C low | ff, 85 C, 1.89 V, R and C high |
|---|---|---|---|---|
| OVR transition from -200 mV and from +200 mV (LSB) | -0.076 and +0.076 | -0.352 and +0.283 | -0.145 and +0.214 | -0.007 and -0.132 |
| DNL and INL (LSB) | 0.035 and 0.069 | 0.206 and 0.206 | 0.112 and 0.093 | 0.055 and 0.075 |
| mean transition shift (LSB) | -0.044 | -0.049 | -0.039 | -0.058 |
| worst strobed transition less its DC crossing (LSB) | 0.164 | 0.176 | 0.133 | 0.162 |
| record, codes beyond 1 LSB, bubbles and OVR samples | 0, 0 and 0 | 0, 0 and 0 | 0, 0 and 0 | 0, 0 and 0 |

OVR stays within 0.36 LSB of full scale at every crossing, and the record is never flagged. The kickback shift is over its 0.15 LSB at three of the four, like the corners. The tt-only rows `model_probes` and `sndr_tt` were not run at any crossing.

## Drawn core

The ladder, the array and the latch row are drawn as three blocks on one column grid (`layout/drawing.py`) and abutted by `layout/penflash_core.py`. Every net that crosses a block edge does so on a 0.3 um met2 wire at a fixed offset from its column's centre, and every other shape keeps 0.5 um from the edges, so each block passes DRC alone and the abutted core passes with no shape added between them.

- **Ladder mcons on the licon pitch.** The first DRC of the ladder failed on mcon spacing at the PD switch, whose mcons followed the 0.34 um licon pitch. They are on a 0.38 um pitch, and the via1 bars at the strip ends run the full strip height for their enclosure.
- **Ladder MIM plates too close.** The two met4 top plates were 0.3 um apart, under the 0.4 um that wide met4 needs. They are 0.45 um apart.
- **Resistor heads with one slot.** The shared resistor drawing put one licon slot in each head whatever the width, while the kit's model counts one a 0.36 um of width (two at the array's w 1). The heads now carry the model's count.
- **Fill-blocking layers broke the extraction.** The kit's waffle-drop layers over diffusion and poly made Magic extract no devices, and those over the metals cut the extracted output capacitance from 15 to 4 fF. They are written to an overlay cell that the macro's assembly places, and kept out of the signed-off GDS.
- **Link tracks made 0.9 fF of imbalance.** Adjacent met3 link tracks couple strongly, so with the rise links on one edge track and one inner track the levels differed by +/-0.9 fF. The rise links are on the outer tracks with a VDDA shield outside each, and the far-end pads are centred on their resistors. The worst level is 0.197 fF in the array alone and 0.200 fF in the extracted core.
- **Systematic latch offset of -5.25 mV.** The first extracted latch row had its OUTP line 0.4 um from the VSSD line, with 0.36 fF more than OUTN. A VSSD shield under OUTN cut the difference to 0.18 fF and the mean offset to -3.25 mV over 10 seeds.
- **Latch decision at ss_cold over 850 ps on the drawn row.** The extracted row decided a 1 mV input in 866 ps at ss_cold. A scratch extraction with the met3 sheet and every MIM plate removed took the regeneration node only from 10.1 to 8.8 fF, so the plate was not the cause; most of the wire is on the two met1 output lines and their met2 drops. We took the load off the device side instead: the cross-coupled nfets went from L 0.3 to L 0.18 at W 6, which removes 40% of their gate from each regeneration node. The decision is 754 ps at ss_cold, 604 ps at tt and 493 ps at ff_hot on the extracted row, and the offset sigma 2.70 mV over 10 seeds (the cross-coupled pair's own sigma rises to 5.7 mV, which refers to the input at about a quarter). The shorter row first put two drain mcons 0.105 um apart, which merged into one oversize contact (ct.1_b); the row now starts where that contact lands on the pair's.
- **Latch bench three times slower on the drawn row.** The extracted row has 869 transistor fingers against 470 devices of the schematic, and a search with its decision runs took 130 to 155 CPU s against 48 s. The offset row runs the search alone, and the decision runs are left to the three corner runs of `latch_delay`.
- **The extracted latch row doubled the channel's cost.** The row's extraction has 892 transistor fingers and 2,435 capacitors against 515 devices in its schematic, and the tt record on the whole extracted core took 620 CPU s against 168 s, on a loaded machine. A first merge of its parallel fingers into multi-finger devices cut the row to 514 devices but moved the nominal latch offset at tt from -3.25 to -11.25 mV with no mismatch, so it was dropped and the channel ran the row's schematic. The merge in `layout/reduce_fingers.py` groups fingers by the unordered pair of their diffusion nets and adds each finger's area and perimeter on its own side, so a finger written source first keeps its junctions where they are; on it the latch bench gives -3.25 mV and 604.13 ps against -3.25 mV and 604.09 ps on Magic's netlist, and the channel benches now run the extracted row.
- **A DC sweep ahead of the transient broke the logic's co-simulation.** The ramp first ran its DC crossings in the same deck as its transient. In the first CI run with it, both ss_cold ramps hung in the d_cosim library's threads right after the sweep, and the tt ramp of sample 1 gave code 0 at every sample. The sweep now runs after the transient, from the ramp run's own deck with the logic left out (`bench/ramp_dc.py`, called by the ramp's scoring). Leaving the logic in or out of that sweep moved no crossing by more than 0.07 mV at tt, sample 1, so the kit devices keep their mismatch draw.
- **Crossings of the drawn blocks.** The ladder bench at ss, -40 C, 1.89 V and ff, 85 C, 1.71 V gave a worst tap error of 0.0147 LSB over 10 seeds at both, and the rail deck gave a tail ratio of 0.9625 and 0.9661 and a least level gain of 2.180 and 2.200 there (`signoff sim` with `--at vdd=`, extracted ladder, schematic preamplifiers on the drawn rails). The resistor-against-transistor crossings and the latch row at the crossings were not run.
- **Crossings of the channel with the extracted latch row.** With the extracted array and latch row (merged fingers) in the channel and no mismatch, the 64-sample record gave no code beyond 1 LSB and no bubble at all four crossings of `bench/crossings.toml` (ss, -40 C, 1.89 V; ff, 85 C, 1.71 V; ss with low resistors; ff with high resistors), at 9.58, 13.15, 10.57 and 11.72 mW. The latch bench on the extracted row gave 604.95 ps and -2.75 mV at ss, -40 C, 1.89 V and 587.79 ps and -3.25 mV at ff, 85 C, 1.71 V (`signoff sim signoff/penflash_latch_row.toml latch --at vddd=`). These crossings were run outside CI, before the last CI run. Not run: the latch bench at the two crossings of transistor corners against resistor and capacitor corners. The ramp was not run at any crossing, so `ramp_offset`, now met at the three corners, is not shown at the crossings.
- **The planted layout faults stopped their own build.** Once `make layout` ran Magic's extraction through `signoff extract` for the finger merge, the array's planted strap-via fault failed in the build: the extraction's match refused the faulted layout and wrote no netlist, and signoff counts a failed build as no catch. The drawing scripts now form their own target, `make drawn`, which the fault builds call, and the fault is again caught by the array's LVS.

- **Ramp transitions moved with the drawn core.** The last CI run put the ramp's mean transition shift at 0.16 to 0.28 LSB (-0.14 to -0.01 before) and each strobed transition up to 0.21 LSB from its DC crossing, about -0.1 LSB at the negative levels and +0.1 LSB at the positive ones. A shift that grows with the level is a strobed gain about 3% under the DC gain, not the P and N imbalance of one level, which the core's 0.2 fF rules out at about 0.02 LSB. The cause is not yet found; both rows are open in `signoff/pending`.
- **Kickback into the array sets the strobed shift (second attempt on the kickback row, a diagnosis).** With the extracted latch row in the channel and no mismatch, the tt ramp gave a mean transition shift of -0.04 LSB and strobed transitions less their DC crossings of -0.21 to +0.11 LSB: about -0.07 LSB at level 0 and 1.7% of the level more at each level away from it, with the ramp's 0.066 LSB step on top. Runs of the same deck, each changing one thing (ngspice on copies of the run folder, outside CI):
  - an ideal ladder (a voltage source on every tap): worst shift 0.196 LSB, so the taps' kick is not the cause;
  - an ideal buffer (controlled sources of the buffer's DC gain, 2.037, about a fixed common mode): worst shift 0.152 LSB with the same slope along the levels, so the buffer output's kick is a small part;
  - the latch inputs driven from the array outputs through unity-gain controlled sources, with 40 fF on each array output in place of the latch: worst shift 0.100 LSB, mean -0.03 LSB. So about half of the shift is the latches' kickback acting on the array's outputs, the rest is within the ramp's step;
  - 60 ns at a held input of +/-150 mV: the level outputs at the strobe lie within 1 mV of their DC values, and each strobe kicks the outputs' common mode down by about 450 mV and the buffer output by 5 to 7 mV in the input's direction. The shift therefore acts during a slow decision, when the latches of the levels around it have already resolved and kicked, not as a residue left from the cycle before.

- **Three latch repairs for the kickback shift (third attempt).** On the channel with the schematic latch row at tt and no mismatch (copies of the ramp's run folder, outside CI), the worst strobed transition less its DC crossing was 0.142 LSB with the drawn sizes, and 0.142 LSB again with an input pair of half the width (W 6.5), of half the length (L 0.3), and with 4 fF from each drain of the pair to the other input as neutralisation. No transition of the ramp moved by one of its steps in any of the three. The ramp's step, 0.066 LSB, quantises each strobed transition while the DC crossing is continuous, so the row's figure carries up to 0.033 LSB of that step, and a repair that moves a threshold by less than a step does not show on it. The shift grows by about 0.017 LSB a level, which is the strobed transitions lying close to the ideal 25 mV spacing (gain error -0.24% to -0.71%) while the DC crossings lie 2 to 3% closer together. The kickback row stays open in `signoff/pending`; a repair at the array's outputs (lower load resistance, or switches that isolate the latch inputs during the decision) is untried.

