PENFLASH agreement: 128 samples of a 61/128 fs sine at 95% of full scale, then the level crossings
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/penflash_bias.spice
.include spice/penflash_ladder.spice
.include spice/penflash_buffer.spice
.include spice/penflash_preamp.spice
.include spice/penflash_array.spice
.include spice/penflash_latch.spice
.include spice/penflash_latch_dummy.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/penflash_clock.spice
.include spice/penflash_latch_row.spice
.include spice/penflash_decap.spice
.include spice/penflash_channel.spice
.option num_threads=1 klu

.include bench/stimuli/agreement.inc
.include bench/harness.inc

vpd pd_source 0 0
rpd pd_source pd 50

* The model scores the latch word itself, so the logic is left out. The channel netlist already
* loads each bit with its capture flop and route.

.control
save t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
tran 50p $&t_stop 0 100p
linearize t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
set wr_singlescale
set wr_vecnames
wrdata channel.dat t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14

* LEVEL CROSSINGS
* The same circuit and mismatch draw, swept in DC with the latches held in reset by CLK low.
destroy all
save xdut.bufp xdut.bufn
+ xdut.op_m7 xdut.on_m7 xdut.op_m6 xdut.on_m6 xdut.op_m5 xdut.on_m5 xdut.op_m4 xdut.on_m4 xdut.op_m3 xdut.on_m3 xdut.op_m2 xdut.on_m2 xdut.op_m1 xdut.on_m1 xdut.op_0 xdut.on_0 xdut.op_p1 xdut.on_p1 xdut.op_p2 xdut.on_p2 xdut.op_p3 xdut.on_p3 xdut.op_p4 xdut.on_p4 xdut.op_p5 xdut.on_p5 xdut.op_p6 xdut.on_p6 xdut.op_p7 xdut.on_p7
dc vdiff_wave -0.21 0.21 10m
let out = v(xdut.bufp) - v(xdut.bufn)
let out_m7 = v(xdut.op_m7) - v(xdut.on_m7)
let out_m6 = v(xdut.op_m6) - v(xdut.on_m6)
let out_m5 = v(xdut.op_m5) - v(xdut.on_m5)
let out_m4 = v(xdut.op_m4) - v(xdut.on_m4)
let out_m3 = v(xdut.op_m3) - v(xdut.on_m3)
let out_m2 = v(xdut.op_m2) - v(xdut.on_m2)
let out_m1 = v(xdut.op_m1) - v(xdut.on_m1)
let out_0 = v(xdut.op_0) - v(xdut.on_0)
let out_p1 = v(xdut.op_p1) - v(xdut.on_p1)
let out_p2 = v(xdut.op_p2) - v(xdut.on_p2)
let out_p3 = v(xdut.op_p3) - v(xdut.on_p3)
let out_p4 = v(xdut.op_p4) - v(xdut.on_p4)
let out_p5 = v(xdut.op_p5) - v(xdut.on_p5)
let out_p6 = v(xdut.op_p6) - v(xdut.on_p6)
let out_p7 = v(xdut.op_p7) - v(xdut.on_p7)
wrdata crossings.dat out out_m7 out_m6 out_m5 out_m4 out_m3 out_m2 out_m1 out_0 out_p1 out_p2 out_p3 out_p4 out_p5 out_p6 out_p7
.endc
.end
