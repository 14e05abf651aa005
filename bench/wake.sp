PENFLASH wake: power-down release, then 50 held samples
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

.include bench/stimuli/wake.inc
.include bench/harness.inc

vpd pd_source 0 pwl(0 {vddd} {t_release} {vddd} {t_release + 50p} 0)
rpd pd_source pd 50

.control
save tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8 clki pd
+ xdut.bufp xdut.bufn xdut.ref_0
tran 50p $&t_stop 0 100p

* LOGIC INPUTS AT THE TRANSIENT'S OWN TIME POINTS, FOR THE LOGIC'S REPLAY
set wr_singlescale
set wr_vecnames
wrdata logic.dat tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8 clki pd

* CODES FOR THE SCORE
let bufp = v(xdut.bufp)
let bufn = v(xdut.bufn)
let ref0 = v(xdut.ref_0)
linearize t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 bufp bufn ref0
wrdata channel.dat t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 bufp bufn ref0
.endc
.end
