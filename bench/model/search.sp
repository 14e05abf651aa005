PENFLASH model: one pass of the strobed threshold search on the channel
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

* The held samples are written into the run folder by bench/model_fit.py.
.include $HELD
.include bench/harness.inc

vpd pd_source 0 0
rpd pd_source pd 50

.control
save tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8 clki
tran 50p $&t_stop 0 100p
set wr_singlescale
set wr_vecnames
wrdata strobes.dat tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8 clki
.endc
.end
