PENFLASH model: output noise of the middle level with its latch as load
.include spice/penflash_latch.spice
.include bench/supplies.inc
.option num_threads=1 sparse

* BIAS AND LADDER
VPD pd 0 0
XBIAS pd nbias pbias vdda vssa penflash_bias
XLADDER vrefp vrefn pd ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0
+ ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10 vdda vssa penflash_ladder

* ARRAY INPUT
* At zero the middle level sits at its own threshold.
VCM cm 0 1.2
VDIFF diff 0 dc 0 ac 1
EINP inp cm diff 0 0.5
EINN inn cm diff 0 -0.5

* ARRAY AND LATCH
XARRAY inp inn ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0
+ ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10
+ op_m10 op_m9 op_m8 op_m7 op_m6 op_m5 op_m4 op_m3 op_m2 op_m1 op_0 op_p1 op_p2 op_p3 op_p4 op_p5 op_p6 op_p7 op_p8 op_p9 op_p10
+ on_m10 on_m9 on_m8 on_m7 on_m6 on_m5 on_m4 on_m3 on_m2 on_m1 on_0 on_p1 on_p2 on_p3 on_p4 on_p5 on_p6 on_p7 on_p8 on_p9 on_p10
+ nbias vdda vssa penflash_array
* The latch sits in reset, as it does while the preamplifier settles.
XLATCH op_0 on_0 vssd q qb vddd vssd vssa penflash_latch

.control
* KLU breaks .noise, so this deck runs the sparse solver.
noise v(op_0, on_0) vdiff dec 20 1k 100g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
