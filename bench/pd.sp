PENFLASH pd: power-down current with the clock running and the logic as kit cells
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
.include build/rtl/penflash_logic_cells.spice
.param vdd=1.8 vddd=1.8
.option num_threads=1 klu

vsample_p sample_p 0 1.175
vsample_n sample_n 0 1.125
.include bench/harness.inc

* LATCH STATE
* Each latch output keeper is a symmetric bistable, and the operating point would otherwise
* leave it at its mid-rail balance, which no real latch holds and which draws about 0.4 uA a
* latch at ss_cold. The initial conditions hold every output low while the operating point is found.
.ic v(tm8)=0 v(tp8)=0 v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0 v(t7)=0 v(t8)=0 v(t9)=0 v(t10)=0 v(t11)=0 v(t12)=0 v(t13)=0 v(t14)=0

vpd pd_source 0 {vddd}
rpd pd_source pd 50

* LOGIC AS KIT CELLS
xlogic clki pd tm8 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tp8
+ code0 code1 code2 code3 ovr valid vddd vssd penflash_logic_cells
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
covr ovr 0 10f
cvalid valid 0 10f

.control
save vvdda#branch vvddd#branch vvrefp#branch vvrefn#branch
+ vdda_source vddd_source vrefp_source vrefn_source
tran 50p 40n
meas tran i_vdda avg vvdda#branch from=20n to=40n
meas tran i_vddd avg vvddd#branch from=20n to=40n
meas tran i_vrefp avg vvrefp#branch from=20n to=40n
meas tran i_vrefn avg vvrefn#branch from=20n to=40n
meas tran v_vdda avg v(vdda_source) from=20n to=40n
meas tran v_vddd avg v(vddd_source) from=20n to=40n
meas tran v_vrefp avg v(vrefp_source) from=20n to=40n
meas tran v_vrefn avg v(vrefn_source) from=20n to=40n
echo "vdda $&i_vdda $&v_vdda" > supplies.txt
echo "vddd $&i_vddd $&v_vddd" >> supplies.txt
echo "vrefp $&i_vrefp $&v_vrefp" >> supplies.txt
echo "vrefn $&i_vrefn $&v_vrefn" >> supplies.txt
.endc
.end
