PENFLASH offset: DC sweep of the array input against the ladder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/penflash_bias.spice
.include spice/penflash_ladder.spice
.include spice/penflash_preamp.spice
.include spice/penflash_array.spice
.param vdd=1.8 vddd=1.8
.option num_threads=1 klu

.include bench/supplies.inc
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
+ op_m10 op_m9 op_m8 op_m7 op_m6 op_m5 op_m4 op_m3 op_m2 op_m1 op_0 op_p1 op_p2 op_p3 op_p4 op_p5 op_p6 op_p7 op_p8 op_p9 op_p10
+ on_m10 on_m9 on_m8 on_m7 on_m6 on_m5 on_m4 on_m3 on_m2 on_m1 on_0 on_p1 on_p2 on_p3 on_p4 on_p5 on_p6 on_p7 on_p8 on_p9 on_p10
+ nbias vdda vssa penflash_array

* TAIL REPLICA
* One unit tail on NBIAS at the preamplifier tails' current density gives their saturation voltage.
xtailref tailref_d nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtailref tailref_d vssa 0.3

* A latch held in reset draws no gate current, so it loads nothing in a DC sweep and is left out.
* Its kickback and loading are in the ramp and record benches.

.control
op
let tail_vdsat = @m.xtailref.msky130_fd_pr__nfet_01v8[vdsat]

save diff op_m7 on_m7 op_m6 on_m6 op_m5 on_m5 op_m4 on_m4 op_m3 on_m3 op_m2 on_m2 op_m1 on_m1 op_0 on_0 op_p1 on_p1 op_p2 on_p2 op_p3 on_p3 op_p4 on_p4 op_p5 on_p5 op_p6 on_p6 op_p7 on_p7
+ ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0 ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7
+ v(xarray.xpre_m10.taila) v(xarray.xpre_m10.tailb) v(xarray.xpre_m9.taila) v(xarray.xpre_m9.tailb) v(xarray.xpre_m8.taila) v(xarray.xpre_m8.tailb) v(xarray.xpre_m7.taila) v(xarray.xpre_m7.tailb) v(xarray.xpre_m6.taila) v(xarray.xpre_m6.tailb) v(xarray.xpre_m5.taila) v(xarray.xpre_m5.tailb) v(xarray.xpre_m4.taila) v(xarray.xpre_m4.tailb)
+ v(xarray.xpre_m3.taila) v(xarray.xpre_m3.tailb) v(xarray.xpre_m2.taila) v(xarray.xpre_m2.tailb) v(xarray.xpre_m1.taila) v(xarray.xpre_m1.tailb) v(xarray.xpre_0.taila) v(xarray.xpre_0.tailb) v(xarray.xpre_p1.taila) v(xarray.xpre_p1.tailb) v(xarray.xpre_p2.taila) v(xarray.xpre_p2.tailb) v(xarray.xpre_p3.taila) v(xarray.xpre_p3.tailb)
+ v(xarray.xpre_p4.taila) v(xarray.xpre_p4.tailb) v(xarray.xpre_p5.taila) v(xarray.xpre_p5.tailb) v(xarray.xpre_p6.taila) v(xarray.xpre_p6.tailb) v(xarray.xpre_p7.taila) v(xarray.xpre_p7.tailb) v(xarray.xpre_p8.taila) v(xarray.xpre_p8.tailb) v(xarray.xpre_p9.taila) v(xarray.xpre_p9.tailb) v(xarray.xpre_p10.taila) v(xarray.xpre_p10.tailb)
* Steps of 8 mV, since the crossings are interpolated on smooth curves. Against 4 mV steps
* they moved the offset by 0.0002 mV and the least gain by 0.06%, in a quarter of the time.
dc vdiff -0.42 0.42 8m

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
* TAIL HEADROOM
* Every tail's drain voltage over the sweep, and the replica's saturation voltage beside it
let tail_vdsat_v = 0 * diff + op1.tail_vdsat
let taila_m10 = v(xarray.xpre_m10.taila)
let tailb_m10 = v(xarray.xpre_m10.tailb)
let taila_m9 = v(xarray.xpre_m9.taila)
let tailb_m9 = v(xarray.xpre_m9.tailb)
let taila_m8 = v(xarray.xpre_m8.taila)
let tailb_m8 = v(xarray.xpre_m8.tailb)
let taila_m7 = v(xarray.xpre_m7.taila)
let tailb_m7 = v(xarray.xpre_m7.tailb)
let taila_m6 = v(xarray.xpre_m6.taila)
let tailb_m6 = v(xarray.xpre_m6.tailb)
let taila_m5 = v(xarray.xpre_m5.taila)
let tailb_m5 = v(xarray.xpre_m5.tailb)
let taila_m4 = v(xarray.xpre_m4.taila)
let tailb_m4 = v(xarray.xpre_m4.tailb)
let taila_m3 = v(xarray.xpre_m3.taila)
let tailb_m3 = v(xarray.xpre_m3.tailb)
let taila_m2 = v(xarray.xpre_m2.taila)
let tailb_m2 = v(xarray.xpre_m2.tailb)
let taila_m1 = v(xarray.xpre_m1.taila)
let tailb_m1 = v(xarray.xpre_m1.tailb)
let taila_0 = v(xarray.xpre_0.taila)
let tailb_0 = v(xarray.xpre_0.tailb)
let taila_p1 = v(xarray.xpre_p1.taila)
let tailb_p1 = v(xarray.xpre_p1.tailb)
let taila_p2 = v(xarray.xpre_p2.taila)
let tailb_p2 = v(xarray.xpre_p2.tailb)
let taila_p3 = v(xarray.xpre_p3.taila)
let tailb_p3 = v(xarray.xpre_p3.tailb)
let taila_p4 = v(xarray.xpre_p4.taila)
let tailb_p4 = v(xarray.xpre_p4.tailb)
let taila_p5 = v(xarray.xpre_p5.taila)
let tailb_p5 = v(xarray.xpre_p5.tailb)
let taila_p6 = v(xarray.xpre_p6.taila)
let tailb_p6 = v(xarray.xpre_p6.tailb)
let taila_p7 = v(xarray.xpre_p7.taila)
let tailb_p7 = v(xarray.xpre_p7.tailb)
let taila_p8 = v(xarray.xpre_p8.taila)
let tailb_p8 = v(xarray.xpre_p8.tailb)
let taila_p9 = v(xarray.xpre_p9.taila)
let tailb_p9 = v(xarray.xpre_p9.tailb)
let taila_p10 = v(xarray.xpre_p10.taila)
let tailb_p10 = v(xarray.xpre_p10.tailb)

* OUTPUT COMMON MODE
let cm_m7 = (v(op_m7) + v(on_m7)) / 2
let cm_m6 = (v(op_m6) + v(on_m6)) / 2
let cm_m5 = (v(op_m5) + v(on_m5)) / 2
let cm_m4 = (v(op_m4) + v(on_m4)) / 2
let cm_m3 = (v(op_m3) + v(on_m3)) / 2
let cm_m2 = (v(op_m2) + v(on_m2)) / 2
let cm_m1 = (v(op_m1) + v(on_m1)) / 2
let cm_0 = (v(op_0) + v(on_0)) / 2
let cm_p1 = (v(op_p1) + v(on_p1)) / 2
let cm_p2 = (v(op_p2) + v(on_p2)) / 2
let cm_p3 = (v(op_p3) + v(on_p3)) / 2
let cm_p4 = (v(op_p4) + v(on_p4)) / 2
let cm_p5 = (v(op_p5) + v(on_p5)) / 2
let cm_p6 = (v(op_p6) + v(on_p6)) / 2
let cm_p7 = (v(op_p7) + v(on_p7)) / 2

set wr_singlescale
set wr_vecnames
wrdata offset.dat out_m7 out_m6 out_m5 out_m4 out_m3 out_m2 out_m1 out_0 out_p1 out_p2 out_p3 out_p4 out_p5 out_p6 out_p7 threshold_m7 threshold_m6 threshold_m5 threshold_m4 threshold_m3 threshold_m2 threshold_m1 threshold_0 threshold_p1 threshold_p2 threshold_p3 threshold_p4 threshold_p5 threshold_p6 threshold_p7 cm_m7 cm_m6 cm_m5 cm_m4 cm_m3 cm_m2 cm_m1 cm_0 cm_p1 cm_p2 cm_p3 cm_p4 cm_p5 cm_p6 cm_p7
wrdata tails.dat tail_vdsat_v taila_m10 tailb_m10 taila_m9 tailb_m9 taila_m8 tailb_m8 taila_m7 tailb_m7 taila_m6 tailb_m6 taila_m5 tailb_m5 taila_m4 tailb_m4 taila_m3 tailb_m3 taila_m2 tailb_m2 taila_m1 tailb_m1 taila_0 tailb_0 taila_p1 tailb_p1 taila_p2 tailb_p2 taila_p3 tailb_p3 taila_p4 tailb_p4 taila_p5 tailb_p5 taila_p6 tailb_p6 taila_p7 tailb_p7 taila_p8 tailb_p8 taila_p9 tailb_p9 taila_p10 tailb_p10
.endc
.end
