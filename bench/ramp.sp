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
.include bench/logic_cosim.inc

vpd pd_source 0 0
rpd pd_source pd 50

.control
save t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 code0 code1 code2 code3 valid
tran 50p $&t_stop 0 100p

* CODES FOR THE SCORE
linearize t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 code0 code1 code2 code3 valid
set wr_singlescale
set wr_vecnames
wrdata channel.dat t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 code0 code1 code2 code3 valid
.endc
.end
