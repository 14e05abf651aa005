PENFLASH rails: preamplifiers on the drawn rail resistance, fed from both side edges
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/penflash_bias.spice
.include spice/penflash_ladder.spice
.include spice/penflash_preamp.spice
.include build/layout/penflash_array_rails.spice
.param vdd=1.8 vddd=1.8
.option num_threads=1 klu

.include bench/supplies.inc
vpd pd_source 0 0
rpd pd_source pd 50

* BIAS AND LADDER
xbias pd nbias pbias vdda vssa penflash_bias
xladder vrefp vrefn pd ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0 ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10 vdda vssa penflash_ladder

* ARRAY INPUT
vdiff diff 0 0
vcm cm 0 1.2
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* RAILS
* Both side pins of each rail take the supply, as the core's rails will.
xrails vdda vssa vdda_m10 vdda_m9 vdda_m8 vdda_m7 vdda_m6 vdda_m5 vdda_m4 vdda_m3 vdda_m2 vdda_m1 vdda_0 vdda_p1 vdda_p2 vdda_p3 vdda_p4 vdda_p5 vdda_p6 vdda_p7 vdda_p8 vdda_p9 vdda_p10 vssa_m10 vssa_m9 vssa_m8 vssa_m7 vssa_m6 vssa_m5 vssa_m4 vssa_m3 vssa_m2 vssa_m1 vssa_0 vssa_p1 vssa_p2 vssa_p3 vssa_p4 vssa_p5 vssa_p6 vssa_p7 vssa_p8 vssa_p9 vssa_p10 penflash_array_rails

* PREAMPLIFIERS
* A zero source between each level and its rail node reads the level's tail current.
xpre_m10 inp inn ref_m10 ref_p10 op_m10 on_m10 nbias vdda_m10 level_m10 penflash_preamp
vtail_m10 level_m10 vssa_m10 0
xpre_m9 inp inn ref_m9 ref_p9 op_m9 on_m9 nbias vdda_m9 level_m9 penflash_preamp
vtail_m9 level_m9 vssa_m9 0
xpre_m8 inp inn ref_m8 ref_p8 op_m8 on_m8 nbias vdda_m8 level_m8 penflash_preamp
vtail_m8 level_m8 vssa_m8 0
xpre_m7 inp inn ref_m7 ref_p7 op_m7 on_m7 nbias vdda_m7 level_m7 penflash_preamp
vtail_m7 level_m7 vssa_m7 0
xpre_m6 inp inn ref_m6 ref_p6 op_m6 on_m6 nbias vdda_m6 level_m6 penflash_preamp
vtail_m6 level_m6 vssa_m6 0
xpre_m5 inp inn ref_m5 ref_p5 op_m5 on_m5 nbias vdda_m5 level_m5 penflash_preamp
vtail_m5 level_m5 vssa_m5 0
xpre_m4 inp inn ref_m4 ref_p4 op_m4 on_m4 nbias vdda_m4 level_m4 penflash_preamp
vtail_m4 level_m4 vssa_m4 0
xpre_m3 inp inn ref_m3 ref_p3 op_m3 on_m3 nbias vdda_m3 level_m3 penflash_preamp
vtail_m3 level_m3 vssa_m3 0
xpre_m2 inp inn ref_m2 ref_p2 op_m2 on_m2 nbias vdda_m2 level_m2 penflash_preamp
vtail_m2 level_m2 vssa_m2 0
xpre_m1 inp inn ref_m1 ref_p1 op_m1 on_m1 nbias vdda_m1 level_m1 penflash_preamp
vtail_m1 level_m1 vssa_m1 0
xpre_0 inp inn ref_0 ref_0 op_0 on_0 nbias vdda_0 level_0 penflash_preamp
vtail_0 level_0 vssa_0 0
xpre_p1 inp inn ref_p1 ref_m1 op_p1 on_p1 nbias vdda_p1 level_p1 penflash_preamp
vtail_p1 level_p1 vssa_p1 0
xpre_p2 inp inn ref_p2 ref_m2 op_p2 on_p2 nbias vdda_p2 level_p2 penflash_preamp
vtail_p2 level_p2 vssa_p2 0
xpre_p3 inp inn ref_p3 ref_m3 op_p3 on_p3 nbias vdda_p3 level_p3 penflash_preamp
vtail_p3 level_p3 vssa_p3 0
xpre_p4 inp inn ref_p4 ref_m4 op_p4 on_p4 nbias vdda_p4 level_p4 penflash_preamp
vtail_p4 level_p4 vssa_p4 0
xpre_p5 inp inn ref_p5 ref_m5 op_p5 on_p5 nbias vdda_p5 level_p5 penflash_preamp
vtail_p5 level_p5 vssa_p5 0
xpre_p6 inp inn ref_p6 ref_m6 op_p6 on_p6 nbias vdda_p6 level_p6 penflash_preamp
vtail_p6 level_p6 vssa_p6 0
xpre_p7 inp inn ref_p7 ref_m7 op_p7 on_p7 nbias vdda_p7 level_p7 penflash_preamp
vtail_p7 level_p7 vssa_p7 0
xpre_p8 inp inn ref_p8 ref_m8 op_p8 on_p8 nbias vdda_p8 level_p8 penflash_preamp
vtail_p8 level_p8 vssa_p8 0
xpre_p9 inp inn ref_p9 ref_m9 op_p9 on_p9 nbias vdda_p9 level_p9 penflash_preamp
vtail_p9 level_p9 vssa_p9 0
xpre_p10 inp inn ref_p10 ref_m10 op_p10 on_p10 nbias vdda_p10 level_p10 penflash_preamp
vtail_p10 level_p10 vssa_p10 0

* AVERAGING
* as in the array, with the ends crossed over
xravp_m10 op_m10 op_m9 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_m10 on_m10 on_m9 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_m9 op_m9 op_m8 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_m9 on_m9 on_m8 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_m8 op_m8 op_m7 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_m8 on_m8 on_m7 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_m7 op_m7 op_m6 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_m7 on_m7 on_m6 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_m6 op_m6 op_m5 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_m6 on_m6 on_m5 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_m5 op_m5 op_m4 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_m5 on_m5 on_m4 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_m4 op_m4 op_m3 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_m4 on_m4 on_m3 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_m3 op_m3 op_m2 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_m3 on_m3 on_m2 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_m2 op_m2 op_m1 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_m2 on_m2 on_m1 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_m1 op_m1 op_0 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_m1 on_m1 on_0 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_0 op_0 op_p1 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_0 on_0 on_p1 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_p1 op_p1 op_p2 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_p1 on_p1 on_p2 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_p2 op_p2 op_p3 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_p2 on_p2 on_p3 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_p3 op_p3 op_p4 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_p3 on_p3 on_p4 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_p4 op_p4 op_p5 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_p4 on_p4 on_p5 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_p5 op_p5 op_p6 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_p5 on_p5 on_p6 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_p6 op_p6 op_p7 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_p6 on_p6 on_p7 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_p7 op_p7 op_p8 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_p7 on_p7 on_p8 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_p8 op_p8 op_p9 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_p8 on_p8 on_p9 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_p9 op_p9 op_p10 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_p9 on_p9 on_p10 vssa sky130_fd_pr__res_high_po w=1 l=10
xravp_end op_p10 on_m10 vssa sky130_fd_pr__res_high_po w=1 l=10
xravn_end on_p10 op_m10 vssa sky130_fd_pr__res_high_po w=1 l=10

.control
save diff op_m7 on_m7 op_m6 on_m6 op_m5 on_m5 op_m4 on_m4 op_m3 on_m3 op_m2 on_m2 op_m1 on_m1 op_0 on_0 op_p1 on_p1 op_p2 on_p2 op_p3 on_p3 op_p4 on_p4 op_p5 on_p5 op_p6 on_p6 op_p7 on_p7
+ ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0 ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7
+ vtail_m10#branch vtail_m9#branch vtail_m8#branch vtail_m7#branch vtail_m6#branch vtail_m5#branch vtail_m4#branch vtail_m3#branch vtail_m2#branch vtail_m1#branch vtail_0#branch vtail_p1#branch vtail_p2#branch vtail_p3#branch vtail_p4#branch vtail_p5#branch vtail_p6#branch vtail_p7#branch vtail_p8#branch vtail_p9#branch vtail_p10#branch
* the offset bench's sweep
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

* TAIL CURRENTS
let tail_m10 = i(vtail_m10)
let tail_m9 = i(vtail_m9)
let tail_m8 = i(vtail_m8)
let tail_m7 = i(vtail_m7)
let tail_m6 = i(vtail_m6)
let tail_m5 = i(vtail_m5)
let tail_m4 = i(vtail_m4)
let tail_m3 = i(vtail_m3)
let tail_m2 = i(vtail_m2)
let tail_m1 = i(vtail_m1)
let tail_0 = i(vtail_0)
let tail_p1 = i(vtail_p1)
let tail_p2 = i(vtail_p2)
let tail_p3 = i(vtail_p3)
let tail_p4 = i(vtail_p4)
let tail_p5 = i(vtail_p5)
let tail_p6 = i(vtail_p6)
let tail_p7 = i(vtail_p7)
let tail_p8 = i(vtail_p8)
let tail_p9 = i(vtail_p9)
let tail_p10 = i(vtail_p10)

set wr_singlescale
set wr_vecnames
wrdata rails.dat out_m7 out_m6 out_m5 out_m4 out_m3 out_m2 out_m1 out_0 out_p1 out_p2 out_p3 out_p4 out_p5 out_p6 out_p7 threshold_m7 threshold_m6 threshold_m5 threshold_m4 threshold_m3 threshold_m2 threshold_m1 threshold_0 threshold_p1 threshold_p2 threshold_p3 threshold_p4 threshold_p5 threshold_p6 threshold_p7 tail_m10 tail_m9 tail_m8 tail_m7 tail_m6 tail_m5 tail_m4 tail_m3 tail_m2 tail_m1 tail_0 tail_p1 tail_p2 tail_p3 tail_p4 tail_p5 tail_p6 tail_p7 tail_p8 tail_p9 tail_p10
.endc
.end
