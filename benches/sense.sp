Horvek sense path: sampler offset and lock window delays at the macro's loads
.include ../circuits/horvek_dll.sp
.param off_s=0 off_e=0 off_l=0
.param tper=500p
.option method=trap rshunt=1e10
.csparam half={vdd/2}
.csparam res_run={res_scale}
.csparam cap_run={cap_scale}

vdd vdd 0 {vdd}

* Tap 0 and three copies of tap 8 from sources through 200 ohm with 15 ps edges. Each tap drives
* its sense copy and an edge detector, as every tap does in the line, and each copy's first
* inverter drives the edge detector of tap 7. Each copy of sense8 carries the whole sense8 load,
* with the instance under test real and the others as dummy loads, so the three searches below
* run side by side. The detector holds phase8 on buf0 at lock, and both come through matched
* latches from tap 8 and tap 0, so the lock point is tap 8 on tap 0 plus T.
vtap0 tap0_src 0 pulse(0 {vdd} 200p 15p 15p {tper/2-15p} {tper})
Rtap0 tap0_src tap0 200
vtap8s tap8s_src 0 pulse(0 {vdd} {200p+off_s} 15p 15p {tper/2-15p} {tper})
Rtap8s tap8s_src tap8s 200
vtap8e tap8e_src 0 pulse(0 {vdd} {200p+off_e} 15p 15p {tper/2-15p} {tper})
Rtap8e tap8e_src tap8e 200
vtap8l tap8l_src 0 pulse(0 {vdd} {200p+off_l} 15p 15p {tper/2-15p} {tper})
Rtap8l tap8l_src tap8l 200
Xbuf0s tap0 buf0s mid0s vdd 0 horvek_phasebuf
Xbuf8s tap8s p8s tap8s_n vdd 0 horvek_phasebuf
Xbuf8e tap8e p8e tap8e_n vdd 0 horvek_phasebuf
Xbuf8l tap8l p8l tap8l_n vdd 0 horvek_phasebuf

* edge detectors on the taps and on the copies' first inverters, their latches never reset
Xedge0 tap0 vdd 0 drive0a drive0b q0 vdd 0 horvek_duty
Xedge8s tap8s vdd 0 drive8sa drive8sb q8s vdd 0 horvek_duty
Xedge8e tap8e vdd 0 drive8ea drive8eb q8e vdd 0 horvek_duty
Xedge8l tap8l vdd 0 drive8la drive8lb q8l vdd 0 horvek_duty
Xedge7s vdd tap8s_n 0 drive7sa drive7sb q7s vdd 0 horvek_duty
Xedge7e vdd tap8e_n 0 drive7ea drive7eb q7e vdd 0 horvek_duty
Xedge7l vdd tap8l_n 0 drive7la drive7lb q7l vdd 0 horvek_duty
* the reset drivers' wires, as in the line
Cw_drive0a drive0a 0 {10*cwire}
Cw_drive0b drive0b 0 {10*cwire}
Cw_drive8sa drive8sa 0 {10*cwire}
Cw_drive8sb drive8sb 0 {10*cwire}
Cw_drive8ea drive8ea 0 {10*cwire}
Cw_drive8eb drive8eb 0 {10*cwire}
Cw_drive8la drive8la 0 {10*cwire}
Cw_drive8lb drive8lb 0 {10*cwire}
Cw_drive7sa drive7sa 0 {10*cwire}
Cw_drive7sb drive7sb 0 {10*cwire}
Cw_drive7ea drive7ea 0 {10*cwire}
Cw_drive7eb drive7eb 0 {10*cwire}
Cw_drive7la drive7la 0 {10*cwire}
Cw_drive7lb drive7lb 0 {10*cwire}

* sense clock loads as in the macro: coarse samplers, early sampler, late window, divider
Xs2 0 buf0s clk_logic q2 vdd 0 horvek_sampler
Xs3 0 buf0s clk_logic q3 vdd 0 horvek_sampler
Xs5 0 buf0s clk_logic q5 vdd 0 horvek_sampler
Xs8 p8s buf0s clk_logic q8 vdd 0 horvek_sampler
Xearly p8e_w buf0s clk_logic qe vdd 0 horvek_sampler
Xwin_late buf0s buf0s_w vdd 0 horvek_window
Xdiv buf0s clk_logic vdd 0 horvek_div4
Xtrim0s buf0s 0 horvek_buf0s_trim

* sense8 for the offset: the s8 sampler real
Xdummy_s_w p8s vdd 0 horvek_window_load
Xdummy_s_l p8s vdd 0 horvek_sampler_load

* sense8 for the early side: the early window real
Xwin_early p8e p8e_w vdd 0 horvek_window
Xdummy_e_s p8e vdd 0 horvek_sampler_load
Xdummy_e_l p8e vdd 0 horvek_sampler_load

* sense8 for the late side: the late sampler real, clocked by buf0s through the late window
Xlate p8l buf0s_w clk_logic ql vdd 0 horvek_sampler
Xdummy_l_s p8l vdd 0 horvek_sampler_load
Xdummy_l_w p8l vdd 0 horvek_window_load

Cw_tap0 tap0 0 {cwire}
Cw_tap8s tap8s 0 {cwire}
Cw_tap8e tap8e 0 {cwire}
Cw_tap8l tap8l 0 {cwire}
Cw_buf0s buf0s 0 {cwire}
Cw_buf0s_w buf0s_w 0 {cwire}
Cw_p8s p8s 0 {cwire}
Cw_p8e p8e 0 {cwire}
Cw_p8l p8l 0 {cwire}
Cw_p8e_w p8e_w 0 {cwire}
Cw_q0 q0 0 {cwire}
Cw_q8s q8s 0 {cwire}
Cw_q8e q8e 0 {cwire}
Cw_q8l q8l 0 {cwire}
Cw_q7s q7s 0 {cwire}
Cw_q7e q7e 0 {cwire}
Cw_q7l q7l 0 {cwire}
Cw_clk_logic clk_logic 0 {cwire}
Cw_q2 q2 0 {cwire}
Cw_q3 q3 0 {cwire}
Cw_q5 q5 0 {cwire}
Cw_q8 q8 0 {cwire}
Cw_qe qe 0 {cwire}
Cw_ql ql 0 {cwire}

.control
set noaskquit
* Three bisections on the tap 8 copies, 9 runs of three cycles each. Each run reads the sense
* flops just after the third buf0s edge, and the skews are measured, not taken from the sources.
* The offset is sense8 against buf0s, and the edges and margins are tap 8 against tap 0, where
* the detector holds it at lock.
let lo_s = -80e-12
let hi_s = 80e-12
let lo_e = -80e-12
let hi_e = 80e-12
let lo_l = -80e-12
let hi_l = 80e-12
let skew_s = 1
let skew_e = 1
let skew_l = 1
let moved = vector(6)
let mid_s = 0
let mid_e = 0
let mid_l = 0
let w_early = 0
let w_late = 0
let clock_skew = 0
let k = 0
while k lt 9
  let mid_s = (lo_s + hi_s)/2
  let mid_e = (lo_e + hi_e)/2
  let mid_l = (lo_l + hi_l)/2
  alterparam off_s = $&mid_s
  alterparam off_e = $&mid_e
  alterparam off_l = $&mid_l
  reset
  tran 1p 1.45n 0 1p
  meas tran lock_at when v(tap0)=$&half rise=3
  meas tran clock_at when v(buf0s)=$&half rise=3
  meas tran late_clock_at when v(buf0s_w)=$&half rise=3
  meas tran data_s_at when v(p8s)=$&half rise=3
  meas tran tap_s_at when v(tap8s)=$&half rise=3
  meas tran tap_e_at when v(tap8e)=$&half rise=3
  meas tran tap_l_at when v(tap8l)=$&half rise=3
  meas tran delay_e trig v(p8e) val=$&half rise=3 targ v(p8e_w) val=$&half rise=3
  let read_at = clock_at + 120e-12
  let late_read_at = late_clock_at + 120e-12
  meas tran read_s find v(xs8.sense) at=$&read_at
  meas tran read_e find v(xearly.sense) at=$&read_at
  meas tran read_l find v(xlate.sense) at=$&late_read_at

  * offset: data still read as 1
  if read_s gt half
    let lo_s = mid_s
    let skew_s = data_s_at - clock_at
    let moved[0] = 1
  else
    let hi_s = mid_s
    let moved[1] = 1
  end
  * early edge: tap 8 still early
  if read_e gt half
    let lo_e = mid_e
    let skew_e = tap_e_at - lock_at
    let moved[2] = 1
  else
    let hi_e = mid_e
    let moved[3] = 1
  end
  * late edge: tap 8 still in time for buf0s plus w
  if read_l gt half
    let lo_l = mid_l
    let skew_l = tap_l_at - lock_at
    let moved[4] = 1
  else
    let hi_l = mid_l
    let moved[5] = 1
  end
  let w_early = delay_e
  let w_late = late_clock_at - clock_at
  * buf0s's delay from tap 0 less sense8's from tap 8
  let clock_skew = (clock_at - lock_at) - (data_s_at - tap_s_at)
  let k = k + 1
end

* A search that never read both levels has not bracketed its edge, so it prints no figures.
if vecmin(moved) gt 0
  let sense_offset_ps = skew_s*1e12
  let window_early_ps = w_early*1e12
  let window_late_ps = w_late*1e12
  let clock_skew_ps = clock_skew*1e12
  let early_estimate_ps = window_early_ps - sense_offset_ps - clock_skew_ps
  let late_estimate_ps = window_late_ps + sense_offset_ps + clock_skew_ps

  * The margins are the edges the window samplers found. The late flop is clocked by the
  * sharp window output, not by buf0s, so its offset is smaller than the s8 flop's and the
  * estimate from s overstates the late side by a few picoseconds.
  let early_margin_ps = -skew_e*1e12
  let late_margin_ps = skew_l*1e12
  echo "sense_offset_ps = $&sense_offset_ps"
  echo "window_early_ps = $&window_early_ps"
  echo "window_late_ps = $&window_late_ps"
  echo "clock_skew_ps = $&clock_skew_ps"
  echo "early_estimate_ps = $&early_estimate_ps"
  echo "late_estimate_ps = $&late_estimate_ps"
  echo "early_margin_ps = $&early_margin_ps"
  echo "late_margin_ps = $&late_margin_ps"
else
  print moved
end

* passive spread that this run saw
echo "res_scale_run = $&res_run"
echo "cap_scale_run = $&cap_run"
.endc
.end
