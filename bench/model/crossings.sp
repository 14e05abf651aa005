PENFLASH model: DC crossings of the 17 levels in the channel, then a held full-scale step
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
.option num_threads=1 klu

* The held samples and the sweep are written into the run folder by bench/model_fit.py.
.include $HELD
.include bench/harness.inc

vpd pd_source 0 0
rpd pd_source pd 50

.control
* DC CROSSINGS
* The clock's DC value is low, so every latch stays in reset.
save diff_wave xdut.bufp xdut.bufn
+ xdut.op_m8 xdut.on_m8 xdut.op_m7 xdut.on_m7 xdut.op_m6 xdut.on_m6 xdut.op_m5 xdut.on_m5
+ xdut.op_m4 xdut.on_m4 xdut.op_m3 xdut.on_m3 xdut.op_m2 xdut.on_m2 xdut.op_m1 xdut.on_m1 xdut.op_0 xdut.on_0
+ xdut.op_p1 xdut.on_p1 xdut.op_p2 xdut.on_p2 xdut.op_p3 xdut.on_p3 xdut.op_p4 xdut.on_p4
+ xdut.op_p5 xdut.on_p5 xdut.op_p6 xdut.on_p6 xdut.op_p7 xdut.on_p7 xdut.op_p8 xdut.on_p8
dc vdiff_wave $&sweep_low $&sweep_high $&sweep_step
let swept = v(diff_wave)
let buffer = v(xdut.bufp) - v(xdut.bufn)
let level_m8 = v(xdut.op_m8) - v(xdut.on_m8)
let level_m7 = v(xdut.op_m7) - v(xdut.on_m7)
let level_m6 = v(xdut.op_m6) - v(xdut.on_m6)
let level_m5 = v(xdut.op_m5) - v(xdut.on_m5)
let level_m4 = v(xdut.op_m4) - v(xdut.on_m4)
let level_m3 = v(xdut.op_m3) - v(xdut.on_m3)
let level_m2 = v(xdut.op_m2) - v(xdut.on_m2)
let level_m1 = v(xdut.op_m1) - v(xdut.on_m1)
let level_0 = v(xdut.op_0) - v(xdut.on_0)
let level_p1 = v(xdut.op_p1) - v(xdut.on_p1)
let level_p2 = v(xdut.op_p2) - v(xdut.on_p2)
let level_p3 = v(xdut.op_p3) - v(xdut.on_p3)
let level_p4 = v(xdut.op_p4) - v(xdut.on_p4)
let level_p5 = v(xdut.op_p5) - v(xdut.on_p5)
let level_p6 = v(xdut.op_p6) - v(xdut.on_p6)
let level_p7 = v(xdut.op_p7) - v(xdut.on_p7)
let level_p8 = v(xdut.op_p8) - v(xdut.on_p8)
set wr_singlescale
set wr_vecnames
wrdata crossings.dat swept buffer level_m8 level_m7 level_m6 level_m5 level_m4 level_m3 level_m2 level_m1
+ level_0 level_p1 level_p2 level_p3 level_p4 level_p5 level_p6 level_p7 level_p8
destroy all

* HELD STEP
* The clock runs, so the buffer output settles against the same kickback as in every channel bench.
save xdut.bufp xdut.bufn clki
tran 50p $&t_stop 0 100p
let buffer = v(xdut.bufp) - v(xdut.bufn)
wrdata step.dat buffer clki
.endc
.end
