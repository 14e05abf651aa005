PENFLASH held-sample setup: the 64-sample record with the held sample changing late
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

* The record, with its update time, comes from the configuration's include.
.include bench/harness.inc

vpd pd_source 0 0
rpd pd_source pd 50

.control
save tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8 clki pd
+ vvdda#branch vvddd#branch vvrefp#branch vvrefn#branch
+ vdda_source vddd_source vrefp_source vrefn_source vddd vssd
tran 50p $&t_stop 0 100p

* LOGIC INPUTS AT THE TRANSIENT'S OWN TIME POINTS, FOR THE LOGIC'S REPLAY
set wr_singlescale
set wr_vecnames
wrdata logic.dat tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8 clki pd

* SUPPLY AVERAGES FOR THE SCORE
meas tran i_vdda avg vvdda#branch from=20n to=$&t_stop
meas tran i_vddd avg vvddd#branch from=20n to=$&t_stop
meas tran i_vrefp avg vvrefp#branch from=20n to=$&t_stop
meas tran i_vrefn avg vvrefn#branch from=20n to=$&t_stop
meas tran v_vdda avg v(vdda_source) from=20n to=$&t_stop
meas tran v_vddd avg v(vddd_source) from=20n to=$&t_stop
meas tran v_vrefp avg v(vrefp_source) from=20n to=$&t_stop
meas tran v_vrefn avg v(vrefn_source) from=20n to=$&t_stop
echo "vdda $&i_vdda $&v_vdda" > supplies.txt
echo "vddd $&i_vddd $&v_vddd" >> supplies.txt
echo "vrefp $&i_vrefp $&v_vrefp" >> supplies.txt
echo "vrefn $&i_vrefn $&v_vrefn" >> supplies.txt

* LATCH SUPPLY DROOP
* VDDD across the macro's own pins, lowest against its average over the record
let vddd_local = v(vddd) - v(vssd)
meas tran vddd_average avg vddd_local from=20n to=$&t_stop
meas tran vddd_lowest min vddd_local from=20n to=$&t_stop
let vddd_droop_mv = (vddd_average - vddd_lowest) * 1e3
echo "vddd_droop_mv = $&vddd_droop_mv"

* CODES FOR THE SCORE
linearize t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
wrdata channel.dat t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
.endc
.end
