Horvek divider, samplers and sense bits on the delay line
.include ../circuits/horvek_line.sp

.param fclk=2.0e9
.param tper={1/fclk}
.param skew=100p
.param lead=0
.param side=1
.param b0=0 b1=0 b2=0 b3=0
.param ctrl=0.5
.option method=trap rshunt=1e10

* pattern driver and logic loads, kit inverters
.subckt bench_driver in out vdd vss fins=2
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Cmid mid vss {cwire}
Np2 out mid vdd vdd pmos_lvt l=20n nfin={fins}
Nn2 out mid vss vss nmos_lvt l=20n nfin={fins}
.ends bench_driver

.subckt bench_load in vdd vss fins=1
Np out in vdd vdd pmos_lvt l=20n nfin={fins}
Nn out in vss vss nmos_lvt l=20n nfin={fins}
Cout out vss {cwire}
.ends bench_load

* The line and its bias start settled from the operating point. The sense blocks
* get their own supply, which ramps up from zero, so the divider starts from an
* unpowered state in every run.
Vline vline 0 {vdd}
Vsense vsense 0 pwl(0 0 500p {vdd})

* line at a forced band and vctrl
Xbmr nbias vline 0 horvek_bmr
Vctrl vctrl 0 {ctrl*vdd}
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}
Vband2 band2 0 {b2*vdd}
Vband3 band3 0 {b3*vdd}
Vref ref_in 0 pulse(0 {vdd} {tper+lead} 15p 15p {tper/2-15p} {tper})
Xref ref_in ref vline 0 bench_driver fins=3
Xline ref vctrl nbias band0 band1 band2 band3 buf0 buf0s phase1 phase2 phase3 phase4
+ phase5 phase6 phase7 phase8 vline 0 horvek_line
Cref ref 0 {cwire}

* link receivers on every phase
Cbuf0 buf0 0 20f
Cphase1 phase1 0 20f
Cphase2 phase2 0 20f
Cphase3 phase3 0 20f
Cphase4 phase4 0 20f
Cphase5 phase5 0 20f
Cphase6 phase6 0 20f
Cphase7 phase7 0 20f
Cphase8 phase8 0 20f

* divider on buf0s
Xdiv buf0s clk_logic vsense 0 horvek_div4
Cclk_logic clk_logic 0 {cwire}

* sense bits on taps 3, 5 and 8
Xs3 phase3 buf0s clk_logic s3 vsense 0 horvek_sampler
Xs5 phase5 buf0s clk_logic s5 vsense 0 horvek_sampler
Xs8 phase8 buf0s clk_logic s8 vsense 0 horvek_sampler

* data pattern 0 0 1, changing halfway between buf0s edges, into a sampler
* clocked through a window delay as the late bit is
Vdata data_in 0 pulse(0 {vdd} {1.5*tper+skew} 15p 15p {tper-15p} {3*tper})
Xdata data_in data vline 0 bench_driver
Cdata data 0 {cwire}
Xwin buf0s late_clk vsense 0 horvek_window
Clate_clk late_clk 0 {cwire}
Xpattern data late_clk clk_logic pattern vsense 0 horvek_sampler

* clock pins of the samplers that this bench leaves out
Cpins_buf0s buf0s 0 1.0f
Cpins_logic clk_logic 0 1.0f

* range comparators 5 mV off the taps of a 200k ladder, on the side that alterparam picks
Rtop vline tap60 {80k*res_scale}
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
Xload_clk clk_logic vline 0 bench_load fins=2
Xload_s3 s3 vline 0 bench_load
Xload_s5 s5 vline 0 bench_load
Xload_s8 s8 vline 0 bench_load
Xload_pattern pattern vline 0 bench_load
Xload_lo range_lo vline 0 bench_load
Xload_hi range_hi vline 0 bench_load
Cs3 s3 0 {cwire}
Cs5 s5 0 {cwire}
Cs8 s8 0 {cwire}
Cpattern pattern 0 {cwire}
Crange_lo range_lo 0 {cwire}
Crange_hi range_hi 0 {cwire}

.control
let works = 1
let comp_works = 1
let dt = 1e-12
let cycles = 18
let first = 5
let half = 0
let period = 0
let tstop = 0
let from = 0
let edge = 0
let skew_run = 0
let line_zero = 0
let line_four = 0
let target = 0
let band = 0
let side = 1
let freq = 0
let point_index = 0
let ctrl_run = 0.5
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let want3 = 0
let want5 = 0
let want8 = 0
let judge8 = 0
let lo_ratio = 0
let hi_ratio = 0
let ratio = 0
let got3 = 0
let got5 = 0
let got8 = 0
let window_ps = 0
let sense_power_uw = 0
let skew_zero = 0
let skew_four = 0

* calibration: the first edge through band 0, then through band 4, at mid-window
alterparam fclk=0.5e9
alterparam lead=-1.9e-9
alterparam ctrl=0.5
alterparam b2=0
reset
tran 1p 1.0n 0 1p
let half = v(vline)[0]/2
meas tran cal_zero trig v(buf0) val=$&half rise=1 targ v(phase8) val=$&half rise=1
meas tran cal_skew_zero trig v(ref_in) val=$&half rise=1 targ v(buf0s) val=$&half rise=1
let line_zero = cal_zero
let skew_zero = cal_skew_zero
alterparam b2=1
reset
let tstop = 0.3e-9 + 2*line_zero
tran 1p $&tstop 0 1p
meas tran cal_four trig v(buf0) val=$&half rise=1 targ v(phase8) val=$&half rise=1
meas tran cal_skew_four trig v(ref_in) val=$&half rise=1 targ v(buf0s) val=$&half rise=1
let line_four = cal_four
let skew_four = cal_skew_four
let cal_zero_ps = line_zero*1e12
let cal_four_ps = line_four*1e12
echo line_band0_ps = $&cal_zero_ps
echo line_band4_ps = $&cal_four_ps
alterparam lead=0

* runs: line at 0.7 T (1.6 GHz), 1.15 T (2.0 GHz) and 1.5 T (2.4 GHz); each run
* also checks the divider, the pattern sampler and the comparators
* 0.7 T at 2.0 GHz is 350 ps, under band 0 at ss, so that point runs at 1.6 GHz.
foreach point 07t 11t 15t
  let point_index = point_index + 1
  if point_index = 1
    let period = 1/1.6e9
    let target = 0.7
    let lo_ratio = 0.55
    let hi_ratio = 0.78
    let want3 = 0
    let want5 = 0
    let want8 = 1
    let judge8 = 1
  end
  if point_index = 2
    let period = 1/2.0e9
    let target = 1.15
    let lo_ratio = 1.03
    let hi_ratio = 1.3
    let want3 = 0
    let want5 = 1
    let want8 = 0
    let judge8 = 1
  end
  if point_index = 3
    let period = 1/2.4e9
    let target = 1.5
    let lo_ratio = 1.36
    let hi_ratio = 2.6
    let want3 = 1
    let want5 = 1
    let want8 = 0
    let judge8 = 0
  end

  * band from a straight line through the two calibration points, vctrl
  * mid-window, or band 0 at the fast edge for a delay below band 0
  let band = floor(4*(target*period - line_zero)/(line_four - line_zero) + 0.5)
  let ctrl_run = 0.5
  if band lt 0
    let band = 0
    let ctrl_run = 0.6
  end
  if band gt 15
    let band = 15
  end
  let bit3 = floor(band/8)
  let bit2 = floor(band/4) - 2*bit3
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit0 = band - 2*floor(band/2)
  let skew_run = skew_zero + (skew_four - skew_zero)*band/4
  let side = 1 - 2*(point_index = 2)
  let freq = 1/period
  alterparam fclk=$&freq
  alterparam skew=$&skew_run
  alterparam side=$&side
  alterparam b0=$&bit0
  alterparam b1=$&bit1
  alterparam b2=$&bit2
  alterparam b3=$&bit3
  alterparam ctrl=$&ctrl_run
  reset
  let tstop = cycles*period
  tran 1p $&tstop 0 1p

  * line delay of the first edge, clock skew, window delay and sense power
  let half = v(vline)[0]/2
  meas tran line_s trig v(buf0) val=$&half rise=1 targ v(phase8) val=$&half rise=1
  let edge = 3*period
  meas tran buf0s_s when v(buf0s)=$&half rise=3
  meas tran window_s trig v(buf0s) val=$&half rise=4 targ v(late_clk) val=$&half rise=4
  let from = 4*period
  meas tran sense_a avg i(vsense) from=$&from to=$&tstop
  let ratio = line_s/period
  let skew_run = buf0s_s - edge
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

  if (rises lt 2) | (falls lt 2)
    let errors = errors + 1
    let comp_errors = comp_errors + 1
  end

  * sense bits against the decode of this line delay
  let decode_errors = bits_unstable + (got3 ne want3) + (ratio lt lo_ratio) + (ratio gt hi_ratio)
  if target lt 1.4
    let decode_errors = decode_errors + (got5 ne want5)
  end
  if judge8
    let decode_errors = decode_errors + (got8 ne want8)
  end
  echo line_$point = $&ratio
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
