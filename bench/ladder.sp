PENFLASH ladder: tap linearity and REF_0 offset at the operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/penflash_ladder.spice
.param vdd=1.8 vddd=1.8
.option num_threads=1

.include bench/supplies.inc
vpd pd_source 0 0
rpd pd_source pd 50

* DEVICE UNDER TEST
xladder vrefp vrefn pd ref_m10 ref_m9 ref_m8 ref_m7 ref_m6 ref_m5 ref_m4 ref_m3 ref_m2 ref_m1 ref_0 ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_p8 ref_p9 ref_p10 vdda vssa penflash_ladder

* TAP IMPEDANCE PROBE
iprobe 0 ref_0 dc 0 ac 1

.control
ac lin 1 1k 1k
let impedance = mag(v(ref_0))
op
let low = v(ref_m10)
let high = v(ref_p10)
let current = -i(vvrefp)
if current < 1e-6
  echo "ladder: no string current, figures not printed"
  quit 1
end

* TAP ERROR
* Each tap against the straight line through the two end taps, in the 50 mV LSB a level sees.
let worst = 0
let step = 0
foreach tap m9 m8 m7 m6 m5 m4 m3 m2 m1 0 p1 p2 p3 p4 p5 p6 p7 p8 p9
  let step = step + 1
  let error = abs(v(ref_$tap) - low - step * (high - low) / 20)
  if error > worst
    let worst = error
  end
end
let tap_error_lsb = worst / 0.05
let ref0_offset_mv = 1000 * (v(ref_0) - (v(vrefp) + v(vrefn)) / 2)
let string_kohm = (high - low) / current / 1000
let ladder_current_ua = current * 1e6
let ref0_impedance_kohm = ac1.impedance / 1000

echo "tap_error_lsb = $&tap_error_lsb"
echo "ref0_offset_mv = $&ref0_offset_mv"
echo "string_kohm = $&string_kohm"
echo "ladder_current_ua = $&ladder_current_ua"
echo "ref0_impedance_kohm = $&ref0_impedance_kohm"
.endc
.end
