PENFLASH model: buffer transfer and level crossings with the array as its load
.include bench/supplies.inc
.option num_threads=1 klu

* BIAS AND LADDER
VPD pd 0 0
XBIAS pd nbias pbias vdda vssa penflash_bias
XLADDER vrefp vrefn pd ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0
+ ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10 vdda vssa penflash_ladder

* INPUT
VCMIN cm_source 0 {cm_in}
VDIFF diff 0 0
EINP vinp cm_source diff 0 0.5
EINN vinn cm_source diff 0 -0.5

* BUFFER AND LOAD
XDUT vinp vinn bufp bufn ref_0 nbias pbias pd vdda vssa penflash_buffer
XARRAY bufp bufn ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0
+ ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10
+ op_m10 op_m9 op_m8 op_m7 op_m6 op_m5 op_m4 op_m3 op_m2 op_m1 op_0 op_p1 op_p2 op_p3 op_p4 op_p5 op_p6 op_p7 op_p8 op_p9 op_p10
+ on_m10 on_m9 on_m8 on_m7 on_m6 on_m5 on_m4 on_m3 on_m2 on_m1 on_0 on_p1 on_p2 on_p3 on_p4 on_p5 on_p6 on_p7 on_p8 on_p9 on_p10
+ nbias vdda vssa penflash_array

.control
save diff bufp bufn
+ op_m7 on_m7 op_m6 on_m6 op_m5 on_m5 op_m4 on_m4 op_m3 on_m3 op_m2 on_m2 op_m1 on_m1 op_0 on_0 op_p1 on_p1 op_p2 on_p2 op_p3 on_p3 op_p4 on_p4 op_p5 on_p5 op_p6 on_p6 op_p7 on_p7
* 5% beyond full scale on both sides, so the fit covers every held input
dc vdiff -0.21 0.21 10m
let out = v(bufp) - v(bufn)
let out_m7 = v(op_m7) - v(on_m7)
let out_m6 = v(op_m6) - v(on_m6)
let out_m5 = v(op_m5) - v(on_m5)
let out_m4 = v(op_m4) - v(on_m4)
let out_m3 = v(op_m3) - v(on_m3)
let out_m2 = v(op_m2) - v(on_m2)
let out_m1 = v(op_m1) - v(on_m1)
let out_0 = v(op_0) - v(on_0)
let out_p1 = v(op_p1) - v(on_p1)
let out_p2 = v(op_p2) - v(on_p2)
let out_p3 = v(op_p3) - v(on_p3)
let out_p4 = v(op_p4) - v(on_p4)
let out_p5 = v(op_p5) - v(on_p5)
let out_p6 = v(op_p6) - v(on_p6)
let out_p7 = v(op_p7) - v(on_p7)
set wr_singlescale
set wr_vecnames
wrdata buffer.dat out out_m7 out_m6 out_m5 out_m4 out_m3 out_m2 out_m1 out_0 out_p1 out_p2 out_p3 out_p4 out_p5 out_p6 out_p7
.endc
.end
