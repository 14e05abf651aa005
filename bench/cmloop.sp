penflash buffer common-mode loop gain and output common-mode error
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/penflash_bias.spice
.include spice/penflash_buffer.spice
.include spice/penflash_ladder.spice
.include spice/penflash_preamp.spice
.include spice/penflash_array.spice
.param vdd=1.8 vddd=1.8
.option num_threads=1

.include bench/supplies.inc

* BIAS
* PD is asserted from 0.5 us to 1 us, and the output common mode is timed from its release.
VPD pd_src 0 pwl(0 0 0.5u 0 0.50005u {vdd} 1u {vdd} 1.00005u 0)
RPD pd_src pd 50
XBIAS pd nbias pbias vdda vssa penflash_bias

* HELD INPUTS
VINP inp_src 0 1.15
RINP inp_src vinp 50
CINP vinp 0 30f
VINN inn_src 0 1.15
RINN inn_src vinn 50
CINN vinn 0 30f

* LADDER
XLADDER vrefp vrefn pd ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 vcm
+ ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10 vdda vssa penflash_ladder

XDUT vinp vinn bufp bufn vcm nbias pbias pd vdda vssa penflash_buffer

* LOAD
* The extracted array carries the preamplifier gates and the input bus.
XARRAY bufp bufn ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 vcm ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10
+ op_m10 op_m9 op_m8 op_m7 op_m6 op_m5 op_m4 op_m3 op_m2 op_m1 op_0 op_p1 op_p2 op_p3 op_p4 op_p5 op_p6 op_p7 op_p8 op_p9 op_p10
+ on_m10 on_m9 on_m8 on_m7 on_m6 on_m5 on_m4 on_m3 on_m2 on_m1 on_0 on_p1 on_p2 on_p3 on_p4 on_p5 on_p6 on_p7 on_p8 on_p9 on_p10
+ nbias vdda vssa penflash_array

* LOOP PROBE
* Tian's method across the tail gate strap, which is opened for the AC runs.
* The probe carries no DC, so the operating point is that of the closed loop.
VPROBE xdut.ctrl xdut.ctrlg dc 0 ac 0
IPROBE 0 xdut.ctrl dc 0 ac 0

.control
save v(bufp) v(bufn) v(vcm) v(xdut.ctrl) i(vprobe)
op
let cm_out = (v(bufp) + v(bufn)) / 2
let cm_err = (cm_out - v(vcm)) * 1e3

* WAKE
* The output common mode is settled once it stays within 10 mV of its operating value.
tran 0.2n 1.5u
let cm_wake = abs((v(bufp) + v(bufn)) / 2 - v(vcm) - op1.cm_err * 1e-3) - 0.01
meas tran t_cm_wake when cm_wake=0 cross=last from=1u to=1.5u
let wake_ns = (t_cm_wake - 1u) * 1e9

alter r.xdut.rstrap resistance=1e12

alter vprobe acmag=1
ac dec 40 1e3 1e10
let v_vinj = v(xdut.ctrl)
let i_vinj = i(vprobe)

alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e10
let v_iinj = v(xdut.ctrl)
let i_iinj = i(vprobe)

let loop = -1 / (1 - 1 / (2 * (ac1.i_vinj * v_iinj - ac1.v_vinj * i_iinj) + ac1.v_vinj + i_iinj))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1e3
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg when loop_db=0 fall=1

if ( f_unity > 1e3 ) and ( dc_gain_db > 0 ) and ( tran1.wake_ns > 0 ) and ( tran1.wake_ns < 400 )
  let phase_margin_deg = 180 + phase_unity
  let unity_gain_mhz = f_unity / 1e6
  let cm_error_mv = op1.cm_err
  let loop_gain_db = dc_gain_db
  let cm_wake_ns = tran1.wake_ns
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_gain_mhz = $&unity_gain_mhz"
  echo "cm_error_mv = $&cm_error_mv"
  echo "loop_gain_db = $&loop_gain_db"
  echo "cm_wake_ns = $&cm_wake_ns"
end
.endc

.end
