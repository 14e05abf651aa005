PENFLASH model: held-sample step through the buffer and the array
.include bench/supplies.inc
.option num_threads=1 klu
.param step_at=10n low=-0.19 high=0.19
.csparam step_at={step_at}

* BIAS AND LADDER
VPD pd 0 0
XBIAS pd nbias pbias vdda vssa penflash_bias
XLADDER vrefp vrefn pd ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0
+ ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10 vdda vssa penflash_ladder

* HELD SAMPLE
* Full-scale step with the sampler's 100 ps edge, fed like the channel benches.
Vdiff diff 0 pwl(0 {low} {step_at} {low} {step_at+100p} {high})
Bsamplep sample_p 0 v = {cm_in} + v(diff)/2
Bsamplen sample_n 0 v = {cm_in} - v(diff)/2
Rsamplep sample_p vinp 50
Csamplep vinp 0 30f
Rsamplen sample_n vinn 50
Csamplen vinn 0 30f

* BUFFER AND ARRAY
XDUT vinp vinn bufp bufn ref_0 nbias pbias pd vdda vssa penflash_buffer
XARRAY bufp bufn ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0
+ ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10
+ op_m10 op_m9 op_m8 op_m7 op_m6 op_m5 op_m4 op_m3 op_m2 op_m1 op_0 op_p1 op_p2 op_p3 op_p4 op_p5 op_p6 op_p7 op_p8 op_p9 op_p10
+ on_m10 on_m9 on_m8 on_m7 on_m6 on_m5 on_m4 on_m3 on_m2 on_m1 on_0 on_p1 on_p2 on_p3 on_p4 on_p5 on_p6 on_p7 on_p8 on_p9 on_p10
+ nbias vdda vssa penflash_array

.control
save bufp bufn
tran 10p 40n 0 20p
let out = v(bufp) - v(bufn)
set wr_singlescale
set wr_vecnames
wrdata step.dat out
.endc
.end
