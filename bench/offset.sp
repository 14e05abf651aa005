PENFLASH offset: DC sweep of the array input against the ladder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/penflash_bias.spice
.include spice/penflash_ladder.spice
.include spice/penflash_preamp.spice
.include spice/penflash_array.spice
.param vdd=1.8 vddd=1.8
.option num_threads=1

* SUPPLIES AND REFERENCES
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda_feed 1
lvdda vdda_feed vdda 1n
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd_feed 1
lvddd vddd_feed vddd 1n
vvssa vssa_source 0 0
rvssa vssa_source vssa_feed 1
lvssa vssa_feed vssa 1n
vvssd vssd_source 0 0
rvssd vssd_source vssd_feed 1
lvssd vssd_feed vssd 1n
vvrefp vrefp_source 0 1.45
rvrefp vrefp_source vrefp_feed 1
lvrefp vrefp_feed vrefp 1n
vvrefn vrefn_source 0 0.95
rvrefn vrefn_source vrefn_feed 1
lvrefn vrefn_feed vrefn 1n
vpd pd_source 0 0
rpd pd_source pd 50

* BIAS
xbias pd nbias pbias vdda vssa penflash_bias

* ARRAY INPUT
* Each side moves by half of vdiff about 1.20 V.
vdiff diff 0 0
vcm cm 0 1.2
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* DEVICE UNDER TEST
xladder vrefp vrefn pd ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0 ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10 vdda vssa penflash_ladder
xarray inp inn ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0 ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10
+ op_m7 op_m6 op_m5 op_m4 op_m3 op_m2 op_m1 op_0 op_p1 op_p2 op_p3 op_p4 op_p5 op_p6 op_p7
+ on_m7 on_m6 on_m5 on_m4 on_m3 on_m2 on_m1 on_0 on_p1 on_p2 on_p3 on_p4 on_p5 on_p6 on_p7
+ nbias vdda vssa penflash_array

* A latch held in reset draws no gate current, so it loads nothing in a DC sweep and is left out.
* Its kickback and loading are in the ramp and record benches.

.control
save diff op_m7 on_m7 op_m6 on_m6 op_m5 on_m5 op_m4 on_m4 op_m3 on_m3 op_m2 on_m2 op_m1 on_m1 op_0 on_0 op_p1 on_p1 op_p2 on_p2 op_p3 on_p3 op_p4 on_p4 op_p5 on_p5 op_p6 on_p6 op_p7 on_p7
+ ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0 ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7
dc vdiff -0.42 0.42 4m

* LEVEL OUTPUTS AND THRESHOLDS
let out_m7 = v(op_m7) - v(on_m7)
let threshold_m7 = v(ref_m7) - v(ref_p7)
let out_m6 = v(op_m6) - v(on_m6)
let threshold_m6 = v(ref_m6) - v(ref_p6)
let out_m5 = v(op_m5) - v(on_m5)
let threshold_m5 = v(ref_m5) - v(ref_p5)
let out_m4 = v(op_m4) - v(on_m4)
let threshold_m4 = v(ref_m4) - v(ref_p4)
let out_m3 = v(op_m3) - v(on_m3)
let threshold_m3 = v(ref_m3) - v(ref_p3)
let out_m2 = v(op_m2) - v(on_m2)
let threshold_m2 = v(ref_m2) - v(ref_p2)
let out_m1 = v(op_m1) - v(on_m1)
let threshold_m1 = v(ref_m1) - v(ref_p1)
let out_0 = v(op_0) - v(on_0)
let threshold_0 = v(ref_0) - v(ref_0)
let out_p1 = v(op_p1) - v(on_p1)
let threshold_p1 = v(ref_p1) - v(ref_m1)
let out_p2 = v(op_p2) - v(on_p2)
let threshold_p2 = v(ref_p2) - v(ref_m2)
let out_p3 = v(op_p3) - v(on_p3)
let threshold_p3 = v(ref_p3) - v(ref_m3)
let out_p4 = v(op_p4) - v(on_p4)
let threshold_p4 = v(ref_p4) - v(ref_m4)
let out_p5 = v(op_p5) - v(on_p5)
let threshold_p5 = v(ref_p5) - v(ref_m5)
let out_p6 = v(op_p6) - v(on_p6)
let threshold_p6 = v(ref_p6) - v(ref_m6)
let out_p7 = v(op_p7) - v(on_p7)
let threshold_p7 = v(ref_p7) - v(ref_m7)
set wr_singlescale
set wr_vecnames
wrdata offset.dat out_m7 out_m6 out_m5 out_m4 out_m3 out_m2 out_m1 out_0 out_p1 out_p2 out_p3 out_p4 out_p5 out_p6 out_p7 threshold_m7 threshold_m6 threshold_m5 threshold_m4 threshold_m3 threshold_m2 threshold_m1 threshold_0 threshold_p1 threshold_p2 threshold_p3 threshold_p4 threshold_p5 threshold_p6 threshold_p7
.endc
.end
