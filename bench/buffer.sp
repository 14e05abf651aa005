penflash buffer gain over full scale with the preamplifier array as its load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/penflash_bias.spice
.include spice/penflash_ladder.spice
.include spice/penflash_buffer.spice
.include spice/penflash_preamp.spice
.include spice/penflash_array.spice
.param vdd=1.8 vddd=1.8 vcm_in=1.15
.option num_threads=1 klu

.include bench/supplies.inc

* BIAS AND LADDER
VPD pd 0 0
XBIAS pd nbias pbias vdda vssa penflash_bias
XLADDER vrefp vrefn pd ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0
+ ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10 vdda vssa penflash_ladder

* DIFFERENTIAL INPUT
VCMIN cm_in 0 {vcm_in}
VDIFF diff 0 0
EINP vinp cm_in diff 0 0.5
EINN vinn cm_in diff 0 -0.5

XDUT vinp vinn bufp bufn ref_0 nbias pbias pd vdda vssa penflash_buffer

* LOAD
XARRAY bufp bufn ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0
+ ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10
+ op_m10 op_m9 op_m8 op_m7 op_m6 op_m5 op_m4 op_m3 op_m2 op_m1 op_0 op_p1 op_p2 op_p3 op_p4 op_p5 op_p6 op_p7 op_p8 op_p9 op_p10
+ on_m10 on_m9 on_m8 on_m7 on_m6 on_m5 on_m4 on_m3 on_m2 on_m1 on_0 on_p1 on_p2 on_p3 on_p4 on_p5 on_p6 on_p7 on_p8 on_p9 on_p10
+ nbias vdda vssa penflash_array

.control
save v(bufp) v(bufn) v(ref_0) v(vdda) @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmlp.msky130_fd_pr__pfet_01v8[id]
op
let i_pair = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
let i_source = @m.xdut.xmlp.msky130_fd_pr__pfet_01v8[id]
let cm_zero = (v(bufp) + v(bufn)) / 2 - v(ref_0)
let vdda_op = v(vdda)

* The gain needs only both ends of the full scale and its middle.
dc vdiff -0.2 0.2 0.2
let vout = v(bufp) - v(bufn)
meas dc out_low find vout at=-0.2
meas dc out_high find vout at=0.2
meas dc out_zero find vout at=0

* GAIN
* The gain is the endpoint slope over the full scale of +/-0.2 V. The load sources must carry
* current, and less than the pair, or the common-mode loop has lost control.
if ( out_high > 0.3 ) and ( out_low < -0.3 ) and ( op1.i_source > 0 ) and ( op1.i_source < op1.i_pair )
  let gain = (out_high - out_low) / 0.4
  let pair_ua = op1.i_pair * 1e6
  let source_ua = op1.i_source * 1e6
  let source_share = op1.i_source / op1.i_pair
  let cm_mv = op1.cm_zero * 1e3
  let supply = op1.vdda_op
  echo "gain = $&gain"
  echo "pair_ua = $&pair_ua"
  echo "source_ua = $&source_ua"
  echo "source_share = $&source_share"
  echo "cm_mv = $&cm_mv"
  echo "supply = $&supply"
end
.endc

.end
