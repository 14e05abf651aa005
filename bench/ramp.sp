PENFLASH ramp: 256-sample staircase over 105% of full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/penflash_bias.spice
.include spice/penflash_ladder.spice
.include spice/penflash_buffer.spice
.include spice/penflash_preamp.spice
.include spice/penflash_array.spice
.include spice/penflash_latch.spice
.include spice/penflash_latch_dummy.spice
.include spice/penflash_clock.spice
.include spice/penflash_latch_row.spice
.include spice/penflash_decap.spice
.include spice/penflash_channel.spice
.param vdd=1.8 vddd=1.8
.option num_threads=1 klu

.include bench/stimuli/ramp.inc
.include bench/harness.inc

vpd pd_source 0 0
rpd pd_source pd 50

.control
* DC CROSSINGS
* The same circuit and mismatch draw ahead of the transient, with the clock at its DC value, low,
* so that every latch stays in reset.
save diff_wave xdut.op_m7 xdut.on_m7 xdut.op_m6 xdut.on_m6 xdut.op_m5 xdut.on_m5 xdut.op_m4 xdut.on_m4 xdut.op_m3 xdut.on_m3 xdut.op_m2 xdut.on_m2 xdut.op_m1 xdut.on_m1 xdut.op_0 xdut.on_0 xdut.op_p1 xdut.on_p1 xdut.op_p2 xdut.on_p2 xdut.op_p3 xdut.on_p3 xdut.op_p4 xdut.on_p4 xdut.op_p5 xdut.on_p5 xdut.op_p6 xdut.on_p6 xdut.op_p7 xdut.on_p7
dc vdiff_wave -0.2375 0.2375 25m
let level0 = v(xdut.op_m7) - v(xdut.on_m7)
let level1 = v(xdut.op_m6) - v(xdut.on_m6)
let level2 = v(xdut.op_m5) - v(xdut.on_m5)
let level3 = v(xdut.op_m4) - v(xdut.on_m4)
let level4 = v(xdut.op_m3) - v(xdut.on_m3)
let level5 = v(xdut.op_m2) - v(xdut.on_m2)
let level6 = v(xdut.op_m1) - v(xdut.on_m1)
let level7 = v(xdut.op_0) - v(xdut.on_0)
let level8 = v(xdut.op_p1) - v(xdut.on_p1)
let level9 = v(xdut.op_p2) - v(xdut.on_p2)
let level10 = v(xdut.op_p3) - v(xdut.on_p3)
let level11 = v(xdut.op_p4) - v(xdut.on_p4)
let level12 = v(xdut.op_p5) - v(xdut.on_p5)
let level13 = v(xdut.op_p6) - v(xdut.on_p6)
let level14 = v(xdut.op_p7) - v(xdut.on_p7)
let swept = v(diff_wave)
set wr_singlescale
set wr_vecnames
wrdata dc.dat swept level0 level1 level2 level3 level4 level5 level6 level7 level8 level9 level10 level11 level12 level13 level14
destroy all

* STAIRCASE
save tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8 clki pd
tran 50p $&t_stop 0 100p

* LOGIC INPUTS AT THE TRANSIENT'S OWN TIME POINTS, FOR THE LOGIC'S REPLAY
wrdata logic.dat tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8 clki pd

* CODES FOR THE SCORE
linearize t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
wrdata channel.dat t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
.endc
.end
