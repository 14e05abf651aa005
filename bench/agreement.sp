PENFLASH agreement: 128 samples of a 61/128 fs sine at 95% of full scale, then probe samples about each fitted threshold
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

* The held samples are written into the run folder by bench/agreement.py: the record of
* bench/stimuli/agreement.inc, then the probes about the thresholds fitted in the same run.
.include $HELD
.include bench/harness.inc

vpd pd_source 0 0
rpd pd_source pd 50

* The model scores the latch word itself, so the logic is left out. The channel netlist already
* loads each bit with its capture flop and route.

.control
save tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8
tran 50p $&t_stop 0 100p
linearize tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8
set wr_singlescale
set wr_vecnames
wrdata agreement.dat tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8
.endc
.end
