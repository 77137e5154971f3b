Horvek charge pump: static currents, balanced-pulse drift and preset levels

.option method=trap
.csparam res_run={res_scale}
.csparam cap_run={cap_scale}

* separate supplies for the reference and the pump
Vdd_b vdd_b 0 {vdd}
Vdd_p vdd_p 0 {vdd}
Xbmr nbias vdd_b 0 horvek_bmr
Xpump up dn nbias preset level0 level1 vctrl ref_lo ref_hi vdd_p 0 horvek_pump

* next stages: comparator inputs on vctrl and the two taps, wire on every net
Ncomp_lo_ref 0 ref_lo 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Ncomp_lo_in 0 vctrl 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Ncomp_hi_ref 0 ref_hi 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Ncomp_hi_in 0 vctrl 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Cw_nbias nbias 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_ref_lo ref_lo 0 {cwire}
Cw_ref_hi ref_hi 0 {cwire}
Cw_up up 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_preset preset 0 {cwire}
Cw_level0 level0 0 {cwire}
Cw_level1 level1 0 {cwire}

* Rhold holds vctrl for the DC sweeps, where Vhold reads the pump current.
* It is opened before the transient, so vctrl then sits on the pump's own 340 fF.
Vhold hold 0 {0.5*vdd}
Rhold hold vctrl 1m
.ic v(vctrl)=0

* balanced up and down pulses, 40 ps at half swing, 2 GHz, from 19 ns
Vup up_src 0 dc 0 pulse(0 {vdd} 19n 15p 15p 25p 500p)
Rup up_src up 500
Vdn dn_src 0 dc 0 pulse(0 {vdd} 19n 15p 15p 25p 500p)
Rdn dn_src dn 500

* preset from 0 V to the 0.64 vdd closing tap, then 0.4 vdd at 6 ns, 0.5 vdd at 12 ns, released at 18 ns
Vpreset preset_src 0 dc 0 pwl(0 {vdd} 18n {vdd} 18.015n 0)
Rpreset preset_src preset 500
Vlevel1 level1_src 0 dc 0 pwl(0 {vdd} 6n {vdd} 6.015n 0)
Rlevel1 level1_src level1 500
Vlevel0 level0_src 0 dc 0 pwl(0 0 12n 0 12.015n {vdd})
Rlevel0 level0_src level0 500

.control
set noaskquit

* static currents at 0.4, 0.5 and 0.6 vdd, preset low
op
let vd = v(vdd_p)
let v040 = 0.4*vd
let step = 0.1*vd
* the stop sits just past 0.6 vdd, so rounding cannot drop the last point
let v060 = 0.6*vd+0.01*step
set vdd_value = $&vd
set sweep = ( $&v040 $&v060 $&step )
alter vup dc = $vdd_value
dc vhold $sweep
let iu = i(vhold)*1e6
alter vup dc = 0
alter vdn dc = $vdd_value
dc vhold $sweep
let id = -i(vhold)*1e6
alter vdn dc = 0
let iu = dc1.iu
let mis = 200*abs(iu-id)/(iu+id)
let mmax = vecmax(mis)
let iu040 = iu[0]
let id040 = id[0]
let iu050 = iu[1]
let id050 = id[1]
let iu060 = iu[2]
let id060 = id[2]
echo i_up_uA_040 = $&iu040
echo i_dn_uA_040 = $&id040
echo i_up_uA_050 = $&iu050
echo i_dn_uA_050 = $&id050
echo i_up_uA_060 = $&iu060
echo i_dn_uA_060 = $&id060
echo mismatch_max_pct = $&mmax

* dynamic run with the hold opened, starting as the waveforms start
alter rhold resistance = 1e15
alter vpreset dc = $vdd_value
alter vlevel1 dc = $vdd_value
tran 1p 27n
let vd = v(vdd_p)

* preset levels, each read at the end of its 6 ns
meas tran level_hi_v find v(vctrl) at=5.9n
meas tran level_lo_v find v(vctrl) at=11.9n
meas tran level_mid_v find v(vctrl) at=17.9n
let fhi = level_hi_v/vd[0]
let flo = level_lo_v/vd[0]
let fmid = level_mid_v/vd[0]

* Settling to within 1 mV of the ladder tap that the level selects, read on the tap itself. A
* preset that is slow or stops off its tap never crosses, and the failed measure voids the run.
meas tran tap_hi_v find v(xpump.tap_hi) at=5.9n
meas tran tap_lo_v find v(xpump.tap_lo) at=11.9n
meas tran tap_mid_v find v(xpump.tap_mid) at=17.9n
let th_hi = tap_hi_v-1e-3
let th_lo = tap_lo_v+1e-3
let th_mid = tap_mid_v-1e-3
meas tran settled_hi_s when v(vctrl)=$&th_hi rise=1
meas tran settled_lo_s when v(vctrl)=$&th_lo fall=1 td=6n
meas tran settled_mid_s when v(vctrl)=$&th_mid rise=1 td=12n
let settle = settled_hi_s
if settled_lo_s-6n > settle
  let settle = settled_lo_s-6n
end
if settled_mid_s-12n > settle
  let settle = settled_mid_s-12n
end
let settle_ns = settle*1e9
let off = abs(level_hi_v-tap_hi_v)
if abs(level_lo_v-tap_lo_v) > off
  let off = abs(level_lo_v-tap_lo_v)
end
if abs(level_mid_v-tap_mid_v) > off
  let off = abs(level_mid_v-tap_mid_v)
end
let off_mv = off*1e3

* release step, then drift over 14 cycles read just before each pulse
meas tran released_v find v(vctrl) at=18.95n
meas tran drift_start_v find v(vctrl) at=19.95n
meas tran drift_end_v find v(vctrl) at=26.95n
let release_mv = (released_v-level_mid_v)*1e3
let drift = (drift_end_v-drift_start_v)/14*1e3

* supply of the pump alone: preset on, idle after release, and pulsing
meas tran supply_preset_a avg i(vdd_p) from=16n to=17.9n
meas tran supply_idle_a avg i(vdd_p) from=18.5n to=18.95n
meas tran supply_pulsing_a avg i(vdd_p) from=19.95n to=26.95n
let ipre_ua = -supply_preset_a*1e6
let iidle_ua = -supply_idle_a*1e6
let ipulse_ua = -supply_pulsing_a*1e6

echo drift_mv_per_cycle = $&drift
echo preset_lo_frac = $&flo
echo preset_mid_frac = $&fmid
echo preset_hi_frac = $&fhi
echo preset_settle_ns = $&settle_ns
echo preset_off_tap_mv = $&off_mv
echo preset_release_mv = $&release_mv
echo static_uA = $&iidle_ua
echo preset_uA = $&ipre_ua
echo pulsing_uA = $&ipulse_ua

* passive spread that this run saw
echo "res_scale_run = $&res_run"
echo "cap_scale_run = $&cap_run"
.endc
.end
