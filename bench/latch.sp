PENFLASH latch row: decision delay, input offset and kickback of one latch

.param vdd=1.8
.param vddd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/penflash_latch_row.spice
.include spice/penflash_latch.spice
.include spice/penflash_latch_dummy.spice
.include spice/penflash_clock.spice
.option num_threads=1

.param period=5n
.param first_edge=2n
.param vcm=1.5
.param vos=0
.param small=1m
.param large=0.7
.param ramp_low=-32m
.param ramp_high=32m
.param ramp_strobes=16
.param ramp_run=0
.param delay_run=1
.csparam delay_run={delay_run}

* SUPPLY
Vsupply vddd_pin 0 {vddd}
Rsupply vddd_pin vddd_l 1
Lsupply vddd_l vddd 1n
Vground vssd 0 0
Vsubstrate vssa 0 0

* CLOCK AND POWER-DOWN
Vclk clk_src 0 pulse(0 {vddd} {first_edge} 50p 50p {period/2-50p} {period})
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 50
Cflops clki vssd 80f    $ logic clock pins

* INPUT DRIVE
* Both runs share the sources. ramp_run selects the slow ramp for the threshold search,
* otherwise the inputs step around the measured offset. A return from a full-scale input
* steps early in the high phase, because 8 kohm needs about 4 ns to settle 350 mV to 0.1 mV.
.param late={first_edge+3n}
.param early={first_edge+1n}
.param tr=50p
.param vd0={vos-small}
.param vd1={vos+small}
.param vd2={vos-small}
.param vd3={large}
.param vd4={vos-small}
.param vd5={-large}
.param vd6={vos+small}
.param ramp_end={first_edge+ramp_strobes*period}
.param slope={(ramp_high-ramp_low)/(ramp_strobes*period)}
.param ramp_start={ramp_low-slope*first_edge}
.csparam period={period}
.csparam first_edge={first_edge}
.csparam coarse_low={ramp_low}
.csparam coarse_high={ramp_high}
.csparam coarse_strobes={ramp_strobes}
.csparam supply={vddd}
Bdiff vd 0 v = {ramp_run} > 0.5 ? {ramp_start}+{slope}*time : v(steps)
Vsteps steps 0 pwl(0 {vd0}
+ {late} {vd0} {late+tr} {vd1}
+ {late+period} {vd1} {late+period+tr} {vd2}
+ {late+2*period} {vd2} {late+2*period+tr} {vd3}
+ {early+3*period} {vd3} {early+3*period+tr} {vd4}
+ {late+4*period} {vd4} {late+4*period+tr} {vd5}
+ {early+5*period} {vd5} {early+5*period+tr} {vd6})
Bsrcp inp_src 0 v = {vcm}+v(vd)/2
Bsrcn inn_src 0 v = {vcm}-v(vd)/2
Rsrcp inp_src inp 8k    $ preamplifier output resistance
Rsrcn inn_src inn 8k
Cnodep inp vssa 20f    $ preamplifier drains and averaging network, estimate
Cnoden inn vssa 20f

* OTHER LEVELS
* Each level sits 50 mV from its threshold, on the side that the input at level 0's
* threshold gives it, through the same source resistance as the device under test.
Vlow low 0 {vcm-0.025}
Vhigh high 0 {vcm+0.025}
Rop_M10 high op_M10 8k
Ron_M10 low on_M10 8k
Cop_M10 op_M10 vssa 20f
Con_M10 on_M10 vssa 20f
Rop_M9 high op_M9 8k
Ron_M9 low on_M9 8k
Cop_M9 op_M9 vssa 20f
Con_M9 on_M9 vssa 20f
Rop_M8 high op_M8 8k
Ron_M8 low on_M8 8k
Cop_M8 op_M8 vssa 20f
Con_M8 on_M8 vssa 20f
Rop_M7 high op_M7 8k
Ron_M7 low on_M7 8k
Cop_M7 op_M7 vssa 20f
Con_M7 on_M7 vssa 20f
Rop_M6 high op_M6 8k
Ron_M6 low on_M6 8k
Cop_M6 op_M6 vssa 20f
Con_M6 on_M6 vssa 20f
Rop_M5 high op_M5 8k
Ron_M5 low on_M5 8k
Cop_M5 op_M5 vssa 20f
Con_M5 on_M5 vssa 20f
Rop_M4 high op_M4 8k
Ron_M4 low on_M4 8k
Cop_M4 op_M4 vssa 20f
Con_M4 on_M4 vssa 20f
Rop_M3 high op_M3 8k
Ron_M3 low on_M3 8k
Cop_M3 op_M3 vssa 20f
Con_M3 on_M3 vssa 20f
Rop_M2 high op_M2 8k
Ron_M2 low on_M2 8k
Cop_M2 op_M2 vssa 20f
Con_M2 on_M2 vssa 20f
Rop_M1 high op_M1 8k
Ron_M1 low on_M1 8k
Cop_M1 op_M1 vssa 20f
Con_M1 on_M1 vssa 20f
Rop_P1 low op_P1 8k
Ron_P1 high on_P1 8k
Cop_P1 op_P1 vssa 20f
Con_P1 on_P1 vssa 20f
Rop_P2 low op_P2 8k
Ron_P2 high on_P2 8k
Cop_P2 op_P2 vssa 20f
Con_P2 on_P2 vssa 20f
Rop_P3 low op_P3 8k
Ron_P3 high on_P3 8k
Cop_P3 op_P3 vssa 20f
Con_P3 on_P3 vssa 20f
Rop_P4 low op_P4 8k
Ron_P4 high on_P4 8k
Cop_P4 op_P4 vssa 20f
Con_P4 on_P4 vssa 20f
Rop_P5 low op_P5 8k
Ron_P5 high on_P5 8k
Cop_P5 op_P5 vssa 20f
Con_P5 on_P5 vssa 20f
Rop_P6 low op_P6 8k
Ron_P6 high on_P6 8k
Cop_P6 op_P6 vssa 20f
Con_P6 on_P6 vssa 20f
Rop_P7 low op_P7 8k
Ron_P7 high on_P7 8k
Cop_P7 op_P7 vssa 20f
Con_P7 on_P7 vssa 20f
Rop_P8 low op_P8 8k
Ron_P8 high on_P8 8k
Cop_P8 op_P8 vssa 20f
Con_P8 on_P8 vssa 20f
Rop_P9 low op_P9 8k
Ron_P9 high on_P9 8k
Cop_P9 op_P9 vssa 20f
Con_P9 on_P9 vssa 20f
Rop_P10 low op_P10 8k
Ron_P10 high on_P10 8k
Cop_P10 op_P10 vssa 20f
Con_P10 on_P10 vssa 20f

* DEVICE UNDER TEST
* Level 0 is the latch under test. Its inputs are the ramp or the steps above.
Xrow op_M10 op_M9 op_M8 op_M7 op_M6 op_M5 op_M4 op_M3 op_M2 op_M1 inp op_P1 op_P2 op_P3 op_P4 op_P5
+ op_P6 op_P7 op_P8 op_P9 op_P10 on_M10 on_M9 on_M8 on_M7 on_M6 on_M5 on_M4 on_M3 on_M2 on_M1 inn
+ on_P1 on_P2 on_P3 on_P4 on_P5 on_P6 on_P7 on_P8 on_P9 on_P10 clk pd clki q_M8 q_M7 q_M6 q_M5 q_M4
+ q_M3 q_M2 q_M1 q q_P1 q_P2 q_P3 q_P4 q_P5 q_P6 q_P7 q_P8 vddd vssd vssa penflash_latch_row
Cpin q vssd 2f    $ capture flop input
Cwire q vssd 5f    $ route to logic
Cpin_M8 q_M8 vssd 2f
Cpin_M7 q_M7 vssd 2f
Cpin_M6 q_M6 vssd 2f
Cpin_M5 q_M5 vssd 2f
Cpin_M4 q_M4 vssd 2f
Cpin_M3 q_M3 vssd 2f
Cpin_M2 q_M2 vssd 2f
Cpin_M1 q_M1 vssd 2f
Cpin_P1 q_P1 vssd 2f
Cpin_P2 q_P2 vssd 2f
Cpin_P3 q_P3 vssd 2f
Cpin_P4 q_P4 vssd 2f
Cpin_P5 q_P5 vssd 2f
Cpin_P6 q_P6 vssd 2f
Cpin_P7 q_P7 vssd 2f
Cpin_P8 q_P8 vssd 2f

.control
save v(clki) v(q) v(inp) v(inn) v(inp_src) v(inn_src) i(vsupply)
set failed = 0
let half = supply/2
let ramp_td = first_edge+period/2
let step_stop = first_edge+7*period

* COARSE THRESHOLD SEARCH
* A ramp of 4 mV a strobe over 32 mV either side brackets the threshold.
let lsb = (coarse_high-coarse_low)/coarse_strobes
let ramp_stop = first_edge+(coarse_strobes+1)*period
alterparam ramp_run=1
reset
tran 20p $&ramp_stop
let t_flip = -1
meas tran t_flip when v(q)=$&half rise=1 td=$&ramp_td
let strobe = floor((t_flip - first_edge)/period)
if t_flip < 0 | strobe < 1
  echo threshold not found inside the coarse ramp
  set failed = 1
  let strobe = 1
end
let fine_low = coarse_low + (strobe-1)*lsb - 0.5m
let fine_high = fine_low + 5m
set fine_low_v = "$&fine_low"
set fine_high_v = "$&fine_high"

* FINE THRESHOLD SEARCH
* Half a millivolt a strobe from just below the last strobe that left Q low.
* A 50 ps time step moved this threshold by 2 mV, so the ramps run at 20 ps.
alterparam ramp_low=$fine_low_v
alterparam ramp_high=$fine_high_v
alterparam ramp_strobes=10
reset
let lsb = 0.5m
let ramp_stop = first_edge+11*period
tran 20p $&ramp_stop
let t_flip = -1
meas tran t_flip when v(q)=$&half rise=1 td=$&ramp_td
let strobe = floor((t_flip - first_edge)/period)
if t_flip < 0 | strobe < 1
  echo threshold not found inside the fine ramp
  set failed = 1
end
let offset = $fine_low_v + (strobe - 0.5)*lsb
set offset_v = "$&offset"

* The offset rows run the search alone, since the decision runs cost as much again.
if delay_run > 0.5

* DECISION DELAY
* Inputs sit 1 mV either side of the measured offset, with full-scale strobes between them.
alterparam ramp_run=0
alterparam vos=$offset_v
reset
tran 5p $&step_stop
let e1 = -1
let e2 = -1
let e4 = -1
let e6 = -1
let t1 = -1
let t2 = -1
let t4 = -1
let t6 = -1
meas tran e1 when v(clki)=$&half rise=2
meas tran e2 when v(clki)=$&half rise=3
meas tran e4 when v(clki)=$&half rise=5
meas tran e6 when v(clki)=$&half rise=7
let td1 = first_edge+0.5*period
let td2 = first_edge+1.5*period
let td4 = first_edge+3.5*period
let td6 = first_edge+5.5*period
meas tran t1 when v(q)=$&half rise=1 td=$&td1
meas tran t2 when v(q)=$&half fall=1 td=$&td2
meas tran t4 when v(q)=$&half fall=1 td=$&td4
meas tran t6 when v(q)=$&half rise=1 td=$&td6
if e1 < 0 | e2 < 0 | e4 < 0 | e6 < 0 | t1 < 0 | t2 < 0 | t4 < 0 | t6 < 0
  echo decision missing
  set failed = 1
end
let delays = vector(4)
let delays[0] = t1 - e1
let delays[1] = t2 - e2
let delays[2] = t4 - e4
let delays[3] = t6 - e6
if vecmin(delays) < 0 | vecmax(delays) > period/2
  echo decision outside its strobe
  set failed = 1
end

* SUPPLY POWER
* The whole row and its clock driver, over four periods of the step run.
let supply_mean = 1
let w5 = first_edge + 3*period
let w6 = first_edge + 7*period
meas tran supply_mean avg i(vsupply) from=$&w5 to=$&w6
if supply_mean > 0
  echo supply current not measured
  set failed = 1
end

* KICKBACK
* Each peak starts at an impossible 10 V, so that a failed measure is caught.
* Windows hold both clock edges of the two 1 mV strobes and close before the next input step.
let kick_p = v(inp) - v(inp_src)
let kick_n = v(inn) - v(inn_src)
let kick_d = kick_p - kick_n
let w1 = e1 - 0.5n
let w2 = first_edge + 8n - 0.05n
let w3 = e2 - 0.5n
let w4 = first_edge + 13n - 0.05n
let peaks = vector(12)
let peak = 10
meas tran peak max kick_p from=$&w1 to=$&w2
let peaks[0] = peak
let peak = 10
meas tran peak min kick_p from=$&w1 to=$&w2
let peaks[1] = peak
let peak = 10
meas tran peak max kick_n from=$&w1 to=$&w2
let peaks[2] = peak
let peak = 10
meas tran peak min kick_n from=$&w1 to=$&w2
let peaks[3] = peak
let peak = 10
meas tran peak max kick_p from=$&w3 to=$&w4
let peaks[4] = peak
let peak = 10
meas tran peak min kick_p from=$&w3 to=$&w4
let peaks[5] = peak
let peak = 10
meas tran peak max kick_n from=$&w3 to=$&w4
let peaks[6] = peak
let peak = 10
meas tran peak min kick_n from=$&w3 to=$&w4
let peaks[7] = peak
let peak = 10
meas tran peak max kick_d from=$&w1 to=$&w2
let peaks[8] = peak
let peak = 10
meas tran peak min kick_d from=$&w1 to=$&w2
let peaks[9] = peak
let peak = 10
meas tran peak max kick_d from=$&w3 to=$&w4
let peaks[10] = peak
let peak = 10
meas tran peak min kick_d from=$&w3 to=$&w4
let peaks[11] = peak
if vecmax(abs(peaks)) > 5
  echo kickback not measured
  set failed = 1
end
let single = abs(peaks[0,7])
let differential = abs(peaks[8,11])

end

* FIGURES
if delay_run < 0.5
  if $failed = 0
    let offset_mv = $offset_v*1e3
    print offset_mv
  end
end
if delay_run > 0.5
  if $failed = 0
    let delay_ps = vecmax(delays)*1e12
    let offset_mv = $offset_v*1e3
    let kickback_mv = vecmax(single)*1e3
    let kickback_diff_mv = vecmax(differential)*1e3
    let power_uw = -supply_mean*supply*1e6
    print delay_ps offset_mv kickback_mv kickback_diff_mv power_uw
  end
end
.endc
.end
