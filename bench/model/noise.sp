PENFLASH model: output noise of level 0 in the channel, latches in reset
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
* KLU breaks .noise, so this deck runs the sparse solver.
.option num_threads=1 sparse

* The held sample is written into the run folder by bench/model_fit.py.
.include $HELD
.include bench/harness.inc

vpd pd_source 0 0
rpd pd_source pd 50

.control
* At zero input level 0 sits at its own threshold, and the clock's DC value holds the latches in reset.
noise v(xdut.op_0, xdut.on_0) vdiff_wave dec 20 1k 100g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
