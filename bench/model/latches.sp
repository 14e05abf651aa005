PENFLASH model: threshold search of the 15 latches
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/penflash_clock.spice
.include spice/penflash_latch.spice
.option num_threads=1
.param period=5n first_edge=2n
.param ramp_low=-16m ramp_high=16m strobes=32
.param slope={(ramp_high-ramp_low)/(strobes*period)}
.csparam period={period}
.csparam first_edge={first_edge}
.csparam ramp_low={ramp_low}
.csparam strobes={strobes}
.csparam supply={vddd}

* SUPPLY
Vsupply vddd_pin 0 {vddd}
Rsupply vddd_pin vddd_feed 1
Lsupply vddd_feed vddd 1n
Vground vssd 0 0

* CLOCK
Vclk clk_source 0 pulse(0 {vddd} {first_edge} 50p 50p {period/2-50p} {period})
Rclk clk_source clk 50
Vpd pd_source 0 0
Rpd pd_source pd 50
Xclock clk pd clki vddd vssd vssd penflash_clock
Cflops clki vssd 80f    $ logic clock pins

* INPUT RAMP
* One ramp about the preamplifier output level feeds every latch through its own source
* resistance, so that each latch kicks only its own inputs.
Vramp ramp 0 pwl(0 {ramp_low-slope*first_edge} {first_edge+(strobes+1)*period} {ramp_high+slope*period})
Bsourcep inp_source 0 v = 1.42 + v(ramp)/2
Bsourcen inn_source 0 v = 1.42 - v(ramp)/2

* LATCHES
Rp0 inp_source inp0 8k    $ preamplifier output resistance
Rn0 inn_source inn0 8k
Cp0 inp0 vssd 20f    $ drains and averaging network
Cn0 inn0 vssd 20f
X0 inp0 inn0 clki q0 qb0 vddd vssd vssd penflash_latch
Cq0 q0 vssd 7f    $ capture flop and route
Rp1 inp_source inp1 8k
Rn1 inn_source inn1 8k
Cp1 inp1 vssd 20f
Cn1 inn1 vssd 20f
X1 inp1 inn1 clki q1 qb1 vddd vssd vssd penflash_latch
Cq1 q1 vssd 7f
Rp2 inp_source inp2 8k
Rn2 inn_source inn2 8k
Cp2 inp2 vssd 20f
Cn2 inn2 vssd 20f
X2 inp2 inn2 clki q2 qb2 vddd vssd vssd penflash_latch
Cq2 q2 vssd 7f
Rp3 inp_source inp3 8k
Rn3 inn_source inn3 8k
Cp3 inp3 vssd 20f
Cn3 inn3 vssd 20f
X3 inp3 inn3 clki q3 qb3 vddd vssd vssd penflash_latch
Cq3 q3 vssd 7f
Rp4 inp_source inp4 8k
Rn4 inn_source inn4 8k
Cp4 inp4 vssd 20f
Cn4 inn4 vssd 20f
X4 inp4 inn4 clki q4 qb4 vddd vssd vssd penflash_latch
Cq4 q4 vssd 7f
Rp5 inp_source inp5 8k
Rn5 inn_source inn5 8k
Cp5 inp5 vssd 20f
Cn5 inn5 vssd 20f
X5 inp5 inn5 clki q5 qb5 vddd vssd vssd penflash_latch
Cq5 q5 vssd 7f
Rp6 inp_source inp6 8k
Rn6 inn_source inn6 8k
Cp6 inp6 vssd 20f
Cn6 inn6 vssd 20f
X6 inp6 inn6 clki q6 qb6 vddd vssd vssd penflash_latch
Cq6 q6 vssd 7f
Rp7 inp_source inp7 8k
Rn7 inn_source inn7 8k
Cp7 inp7 vssd 20f
Cn7 inn7 vssd 20f
X7 inp7 inn7 clki q7 qb7 vddd vssd vssd penflash_latch
Cq7 q7 vssd 7f
Rp8 inp_source inp8 8k
Rn8 inn_source inn8 8k
Cp8 inp8 vssd 20f
Cn8 inn8 vssd 20f
X8 inp8 inn8 clki q8 qb8 vddd vssd vssd penflash_latch
Cq8 q8 vssd 7f
Rp9 inp_source inp9 8k
Rn9 inn_source inn9 8k
Cp9 inp9 vssd 20f
Cn9 inn9 vssd 20f
X9 inp9 inn9 clki q9 qb9 vddd vssd vssd penflash_latch
Cq9 q9 vssd 7f
Rp10 inp_source inp10 8k
Rn10 inn_source inn10 8k
Cp10 inp10 vssd 20f
Cn10 inn10 vssd 20f
X10 inp10 inn10 clki q10 qb10 vddd vssd vssd penflash_latch
Cq10 q10 vssd 7f
Rp11 inp_source inp11 8k
Rn11 inn_source inn11 8k
Cp11 inp11 vssd 20f
Cn11 inn11 vssd 20f
X11 inp11 inn11 clki q11 qb11 vddd vssd vssd penflash_latch
Cq11 q11 vssd 7f
Rp12 inp_source inp12 8k
Rn12 inn_source inn12 8k
Cp12 inp12 vssd 20f
Cn12 inn12 vssd 20f
X12 inp12 inn12 clki q12 qb12 vddd vssd vssd penflash_latch
Cq12 q12 vssd 7f
Rp13 inp_source inp13 8k
Rn13 inn_source inn13 8k
Cp13 inp13 vssd 20f
Cn13 inn13 vssd 20f
X13 inp13 inn13 clki q13 qb13 vddd vssd vssd penflash_latch
Cq13 q13 vssd 7f
Rp14 inp_source inp14 8k
Rn14 inn_source inn14 8k
Cp14 inp14 vssd 20f
Cn14 inn14 vssd 20f
X14 inp14 inn14 clki q14 qb14 vddd vssd vssd penflash_latch
Cq14 q14 vssd 7f

.control
save ramp clki q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
let stop = first_edge + (strobes + 1) * period
tran 20p $&stop
set wr_singlescale
set wr_vecnames
wrdata latches.dat ramp clki q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
.endc
.end
