penflash bias generator start-up, power-down leakage and unit current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/penflash_bias.spice
.param vdd=1.8
.option num_threads=1

* SUPPLIES
* slow ramp to vdd in 1 us, then held
VSUP sup 0 pwl(0 0 1u {vdd})
RSUP sup sup_l 1
LSUP sup_l vdda 1n
RGND vssa gnd_l 1
LGND gnd_l 0 1n

* POWER-DOWN PIN
* asserted at 1.5 us, released at 2.0 us
VPD pd_src 0 pwl(0 0 1.5u 0 1.50005u {vdd} 2u {vdd} 2.00005u 0)
RPD pd_src pd 50

XDUT pd nbias pbias vdda vssa penflash_bias

* LOADS
CNB nbias vssa 3p $ about 300 unit tail gates with wiring
CPB pbias vdda 2p $ PMOS mirror gates with wiring
XMU unit_d nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
VUNIT unit_d vssa 0.6

.control
save v(nbias) v(vdda) v(xdut.kick) i(vsup) i(vunit)
tran 0.2n 2.5u

meas tran nb_ramp find v(nbias) at=1.45u
meas tran nb_release find v(nbias) at=2.45u
meas tran kick_ramp find v(xdut.kick) at=1.45u
meas tran kick_release find v(xdut.kick) at=2.45u
meas tran vdda_on find v(vdda) at=1.45u
meas tran i_unit find i(vunit) at=1.45u
meas tran i_unit_release find i(vunit) at=2.45u
meas tran i_pd avg i(vsup) from=1.9u to=2u

* NBIAS band of 1%, for each phase
* The ramp time counts from the end of the supply ramp and is zero when NBIAS
* has already settled by then. The release time counts from the PD edge.
let band_ramp = abs(v(nbias) - nb_ramp) - 0.01 * nb_ramp
let band_release = abs(v(nbias) - nb_release) - 0.01 * nb_release
meas tran t_ramp when band_ramp=0 cross=last from=0 to=1.5u
meas tran t_release when band_release=0 cross=last from=2u to=2.5u

* OPERATING STATE
* The false state seen at ss_cold held NBIAS near 0.62 V with 0.19 uA a unit.
* The unit current follows 1/(mu R^2) and reads 7.2 to 13.6 uA over the corners,
* so 6 to 16 uA is the band for a working core. KICK must sit within 5% of VDDA
* of ground once started, or the branch still feeds the core.
let iunit_ua = -i_unit * 1e6
let iunit_release_ua = -i_unit_release * 1e6
let kick_limit = 0.05 * vdda_on
let pd_leak_na = -i_pd * 1e9
let running = (nb_ramp gt 0.65) & (nb_release gt 0.65)
let band = (iunit_ua gt 6) & (iunit_ua lt 16) & (abs(iunit_release_ua - iunit_ua) lt 0.1)
let quiet = (kick_ramp lt kick_limit) & (kick_release lt kick_limit)
let leak = (pd_leak_na gt -10) & (pd_leak_na lt 100)

if ( t_ramp > 0 ) and ( t_release > 0 ) and ( running ) and ( band ) and ( quiet ) and ( leak )
  let ramp_ns = (t_ramp - 1u) * 1e9
  if ramp_ns < 0
    let ramp_ns = 0
  end
  let release_ns = (t_release - 2.000025u) * 1e9
  let startup_ns = ramp_ns
  if release_ns > ramp_ns
    let startup_ns = release_ns
  end
  let kick_mv = kick_ramp * 1e3
  echo "ramp_ns = $&ramp_ns"
  echo "release_ns = $&release_ns"
  echo "startup_ns = $&startup_ns"
  echo "pd_leak_na = $&pd_leak_na"
  echo "iunit_ua = $&iunit_ua"
  echo "kick_mv = $&kick_mv"
end
.endc

.end
