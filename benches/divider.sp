Horvek divider, samplers and sense bits at 1.6, 2.0 and 2.4 GHz
.include ../circuits/horvek_line.sp
.include ../circuits/horvek_dll.sp

.param fclk=2.0e9
.param tper={1/fclk}
.param dline=500p
* about the phase buffer's delay, so the data changes halfway between buf0s edges
.param skew=20p
.param side=1
.option method=gear rshunt=1e10 klu

* logic inputs, kit inverters
.subckt bench_load in vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Nn out in vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Cout out vss {cwire}
.ends bench_load

.subckt bench_clock_load in vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nn out in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Cout out vss {cwire}
.ends bench_clock_load

* data driver, an inverter pair
.subckt bench_driver in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Cmid mid vss {cwire}
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nn2 out mid vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
.ends bench_driver

* The taps run from a steady supply. The sense blocks get their own supply, which ramps up
* from zero, so the divider starts from an unpowered state in every run.
Vtaps vtaps 0 {vdd}
Vsense vsense 0 pwl(0 0 500p {vdd})

* Taps 0, 3, 5 and 8 of a line of delay dline, from sources through 200 ohm with 15 ps edges,
* each into its sense copy and an edge detector as in the line. Tap k trails tap 0 by k dline / 8.
* The copies' first inverters drive the edge detectors of taps 2, 4 and 7. The line itself is
* left out: the loop bench reads these bits on the running line at lock.
Vtap0 tap0_src 0 pulse(0 {vdd} {tper} 15p 15p {tper/2-15p} {tper})
Rtap0 tap0_src tap0 200
Vtap3 tap3_src 0 pulse(0 {vdd} {tper+3*dline/8} 15p 15p {tper/2-15p} {tper})
Rtap3 tap3_src tap3 200
Vtap5 tap5_src 0 pulse(0 {vdd} {tper+5*dline/8} 15p 15p {tper/2-15p} {tper})
Rtap5 tap5_src tap5 200
Vtap8 tap8_src 0 pulse(0 {vdd} {tper+dline} 15p 15p {tper/2-15p} {tper})
Rtap8 tap8_src tap8 200
Xbuf0s tap0 buf0s mid0s vtaps 0 horvek_phasebuf
Xbuf3 tap3 sense3 tap3_n vtaps 0 horvek_line_sense
Xbuf5 tap5 sense5 tap5_n vtaps 0 horvek_line_sense
Xbuf8 tap8 sense8 tap8_n vtaps 0 horvek_phasebuf

* edge detectors, their latches never reset
Xedge0 tap0 vtaps 0 drive0a drive0b q0 vtaps 0 horvek_duty
Xedge3 tap3 vtaps 0 drive3a drive3b q3 vtaps 0 horvek_duty
Xedge5 tap5 vtaps 0 drive5a drive5b q5 vtaps 0 horvek_duty
Xedge8 tap8 vtaps 0 drive8a drive8b q8 vtaps 0 horvek_duty
Xedge2 vtaps tap3_n 0 drive2a drive2b q2 vtaps 0 horvek_duty
Xedge4 vtaps tap5_n 0 drive4a drive4b q4 vtaps 0 horvek_duty
Xedge7 vtaps tap8_n 0 drive7a drive7b q7 vtaps 0 horvek_duty
Ctap0 tap0 0 {cwire}
Ctap3 tap3 0 {cwire}
Ctap5 tap5 0 {cwire}
Ctap8 tap8 0 {cwire}
Cq0 q0 0 {cwire}
Cq3 q3 0 {cwire}
Cq5 q5 0 {cwire}
Cq8 q8 0 {cwire}
Cq2 q2 0 {cwire}
Cq4 q4 0 {cwire}
Cq7 q7 0 {cwire}
* the reset drivers' wires, as in the line
Cdrive0a drive0a 0 {10*cwire}
Cdrive0b drive0b 0 {10*cwire}
Cdrive3a drive3a 0 {10*cwire}
Cdrive3b drive3b 0 {10*cwire}
Cdrive5a drive5a 0 {10*cwire}
Cdrive5b drive5b 0 {10*cwire}
Cdrive8a drive8a 0 {10*cwire}
Cdrive8b drive8b 0 {10*cwire}
Cdrive2a drive2a 0 {10*cwire}
Cdrive2b drive2b 0 {10*cwire}
Cdrive4a drive4a 0 {10*cwire}
Cdrive4b drive4b 0 {10*cwire}
Cdrive7a drive7a 0 {10*cwire}
Cdrive7b drive7b 0 {10*cwire}

* the early window and late sampler inputs on sense8, as dummies
Xdummy8_s sense8 vtaps 0 horvek_sampler_load
Xdummy8_w sense8 vtaps 0 horvek_window_load
Csense3 sense3 0 {cwire}
Csense5 sense5 0 {cwire}
Csense8 sense8 0 {cwire}

* divider on buf0s, and the macro's trim that holds buf0s on buf0
Xdiv buf0s clk_logic vsense 0 horvek_div4
Xtrim0s buf0s 0 horvek_buf0s_trim
Cclk_logic clk_logic 0 {cwire}

* sense bits on taps 3, 5 and 8
Xs3 sense3 buf0s clk_logic s3 vsense 0 horvek_sampler
Xs5 sense5 buf0s clk_logic s5 vsense 0 horvek_sampler
Xs8 sense8 buf0s clk_logic s8 vsense 0 horvek_sampler

* data pattern 0 0 1, changing halfway between buf0s edges, into a sampler
* clocked through a window delay as the late bit is
Vdata data_in 0 pulse(0 {vdd} {1.5*tper+skew} 15p 15p {tper-15p} {3*tper})
Xdata data_in data vtaps 0 bench_driver
Cdata data 0 {cwire}
Xwin buf0s late_clk vsense 0 horvek_window
Clate_clk late_clk 0 {cwire}
Xpattern data late_clk clk_logic pattern vsense 0 horvek_sampler

* clock pins of the samplers that this bench leaves out (s2 and early on buf0s, five on clk_logic)
Cpins_buf0s buf0s 0 1.0f
Cpins_logic clk_logic 0 1.0f

* range comparators 5 mV off the taps of a 200k ladder, on the side that alterparam picks
Rtop vtaps tap60 {80k*res_scale}
Rmid tap60 tap40 {40k*res_scale}
Rbot tap40 0 {80k*res_scale}
Vctrl_lo ctrl_lo_src 0 {0.4*vdd - side*5m}
Vctrl_hi ctrl_hi_src 0 {0.6*vdd + side*5m}
Rctrl_lo ctrl_lo_src vctrl_lo 1k
Rctrl_hi ctrl_hi_src vctrl_hi 1k
Cctrl_lo vctrl_lo 0 {200f*cap_scale}
Cctrl_hi vctrl_hi 0 {200f*cap_scale}
Xrange_lo tap40 vctrl_lo clk_logic range_lo vsense 0 horvek_comp
Xrange_hi vctrl_hi tap60 clk_logic range_hi vsense 0 horvek_comp

* logic inputs
Xload_clk clk_logic vtaps 0 bench_clock_load
Xload_s3 s3 vtaps 0 bench_load
Xload_s5 s5 vtaps 0 bench_load
Xload_s8 s8 vtaps 0 bench_load
Xload_pattern pattern vtaps 0 bench_load
Xload_lo range_lo vtaps 0 bench_load
Xload_hi range_hi vtaps 0 bench_load
Cs3 s3 0 {cwire}
Cs5 s5 0 {cwire}
Cs8 s8 0 {cwire}
Cpattern pattern 0 {cwire}
Crange_lo range_lo 0 {cwire}
Crange_hi range_hi 0 {cwire}

.control
let works = 1
let comp_works = 1
* grid of linearize, the transient step
let dt = 2.5e-12
let cycles = 18
let first = 5
let half = 0
let period = 0
let tstop = 0
let from = 0
let edge = 0
let skew_run = 0
let target = 0
let side = 1
let freq = 0
let point_index = 0
let dline_run = 0
let want3 = 0
let want5 = 0
let want8 = 0
let judge5 = 0
let judge8 = 0
let lag = 0
let lag_want = 0
let got3 = 0
let got5 = 0
let got8 = 0
let window_ps = 0
let sense_power_uw = 0
let run_short = 0

* runs: line at 0.7 T (1.6 GHz), 1.15 T (2.0 GHz) and 1.5 T (2.4 GHz); each run
* also checks the divider, the pattern sampler and the comparators
foreach point 07t 11t 15t
  let point_index = point_index + 1
  if point_index = 1
    let period = 1/1.6e9
    let target = 0.7
    let want3 = 0
    let want5 = 0
    let want8 = 1
    let judge5 = 1
    let judge8 = 1
  end
  if point_index = 2
    let period = 1/2.0e9
    let target = 1.15
    let want3 = 0
    let want5 = 1
    let want8 = 0
    let judge5 = 1
    let judge8 = 1
  end
  if point_index = 3
    let period = 1/2.4e9
    let target = 1.5
    let want3 = 1
    let want5 = 1
    let want8 = 0
    let judge5 = 0
    let judge8 = 0
  end

  let side = 1 - 2*(point_index = 2)
  let freq = 1/period
  let dline_run = target*period
  alterparam fclk=$&freq
  alterparam dline=$&dline_run
  alterparam side=$&side
  reset
  let tstop = cycles*period
  tran 2.5p $&tstop 0 2.5p

  * A run that aborts leaves the last plot current, so a short or stale time axis counts as a
  * failure of every check
  let run_short = abs(time[length(time) - 1] - tstop) gt dt

  * clock skew, tap 8 lag, window delay and sense power
  let half = v(vtaps)[0]/2
  let edge = 3*period
  meas tran buf0s_s when v(buf0s)=$&half rise=3
  meas tran sense8_s when v(sense8)=$&half rise=1 td=$&buf0s_s
  meas tran window_s trig v(buf0s) val=$&half rise=4 targ v(late_clk) val=$&half rise=4
  let from = 4*period
  meas tran sense_a avg i(vsense) from=$&from to=$&tstop
  let skew_run = buf0s_s - edge
  let lag = (sense8_s - buf0s_s)/period
  let lag_want = target - floor(target)
  let window_ps = window_s*1e12
  let sense_power_uw = -sense_a*2*half*1e6
  echo window_ps = $&window_ps
  echo sense_power_uw = $&sense_power_uw

  linearize v(clk_logic) v(xpattern.sense) v(pattern) v(s3) v(s5) v(s8) v(range_lo) v(range_hi)
  let errors = 0
  let comp_errors = 0
  let rises = 0
  let falls = 0
  let last_rise = -1
  let last_fall = -1
  let got3 = -1
  let got5 = -1
  let got8 = -1
  let bits_unstable = 0

  * walk the buf0s cycles after start-up; edge k of buf0s is at k periods plus skew
  let k = first
  while k lt cycles - 5
    let m = k - 3*floor(k/3)
    let bit = (m = 2)
    let at_mid = floor(((k + 0.5)*period + skew_run)/dt + 0.5)
    let at_end = floor(((k + 0.95)*period + skew_run)/dt + 0.5)
    let at_next = floor(((k + 1)*period + skew_run)/dt + 0.5)
    let at_settled = floor(((k + 1.45)*period + skew_run)/dt + 0.5)
    let at_read = floor(((k + 2)*period + skew_run)/dt + 0.5)
    let at_hold = floor(((k + 4.45)*period + skew_run)/dt + 0.5)

    * the pattern sense flop holds bit k for the whole cycle
    let sense_mid = v(xpattern.sense)[at_mid] gt half
    let sense_end = v(xpattern.sense)[at_end] gt half
    if (sense_mid ne bit) | (sense_end ne bit)
      let errors = errors + 1
    end

    * clk_logic moves only after a falling edge of buf0s
    let before = v(clk_logic)[at_mid] gt half
    let after = v(clk_logic)[at_next] gt half
    let settled = v(clk_logic)[at_settled] gt half
    if settled ne after
      let errors = errors + 1
    end

    * retimed bits right after a rising edge of clk_logic and just before the next
    if (before = 0) & (after = 1)
      if (last_rise ge 0) & (k - last_rise ne 4)
        let errors = errors + 1
      end
      if (last_fall ge 0) & (k - last_fall ne 2)
        let errors = errors + 1
      end
      let last_rise = k
      let rises = rises + 1
      let q_start = v(pattern)[at_next] gt half
      let q_end = v(pattern)[at_hold] gt half
      if (q_start ne bit) | (q_end ne bit)
        let errors = errors + 1
      end
      let s3_now = v(s3)[at_hold] gt half
      let s5_now = v(s5)[at_hold] gt half
      let s8_now = v(s8)[at_hold] gt half
      if got3 ge 0
        if (s3_now ne got3) | (s5_now ne got5) | (s8_now ne got8)
          let bits_unstable = 1
        end
      end
      let got3 = s3_now
      let got5 = s5_now
      let got8 = s8_now
    end

    * comparators decide while clk_logic is low and hold until its next fall
    if (before = 1) & (after = 0)
      if (last_rise ge 0) & (k - last_rise ne 2)
        let errors = errors + 1
      end
      let last_fall = k
      let falls = falls + 1
      let range_read = (v(range_lo)[at_read] gt half) + (v(range_hi)[at_read] gt half)
      let range_hold = (v(range_lo)[at_hold] gt half) + (v(range_hi)[at_hold] gt half)
      if (range_read ne 2*(side gt 0)) | (range_hold ne 2*(side gt 0))
        let comp_errors = comp_errors + 1
      end
    end
    let k = k + 1
  end

  if (rises lt 2) | (falls lt 2) | run_short
    let errors = errors + 1
    let comp_errors = comp_errors + 1
  end

  * sense bits against the decode of this line delay
  let decode_errors = bits_unstable + (got3 ne want3) + (abs(lag - lag_want) gt 0.05)
  if judge5
    let decode_errors = decode_errors + (got5 ne want5)
  end
  if judge8
    let decode_errors = decode_errors + (got8 ne want8)
  end
  echo tap8_lag_$point = $&lag
  echo s3_$point = $&got3
  echo s5_$point = $&got5
  echo s8_$point = $&got8
  echo divider_errors_$point = $&errors
  echo range_errors_$point = $&comp_errors
  if (errors ne 0) | (decode_errors ne 0)
    let works = 0
  end
  if comp_errors ne 0
    let comp_works = 0
  end
end

echo comp_works = $&comp_works
echo works = $&works
.endc
.end
