* Horvek delay line: range, band overlap and delay gain
.include line_fixture.inc

.control
set noaskquit
* vectors made before the first analysis live in the const plot and outlast every run
let fast = vector(16)
let slow = vector(16)
let near = vector(4)
let vpoints = vector(4)
let vpoints[0] = 0.42
let vpoints[1] = 0.49
let vpoints[2] = 0.51
let vpoints[3] = 0.58
let overlap = vector(15)
let pick = 0
let vnow = 0
let span_a = 0
let span_b = 0
let narrow = 0
let q1 = 0
let q2 = 0
let q3 = 0
let r0 = 0
let r1 = 0
let r2 = 0
* each run ends once phase8 has risen, and 3 ns is far more than any band needs
let tstop = 3e-9
let rise8 = 0.8*vsup

* every band at both edges of the window
let k = 0
while k lt 16
  let q1 = floor(k/2)
  let q2 = floor(k/4)
  let q3 = floor(k/8)
  let r0 = k - 2*q1
  let r1 = q1 - 2*q2
  let r2 = q2 - 2*q3
  alterparam b0 = $&r0
  alterparam b1 = $&r1
  alterparam b2 = $&r2
  alterparam b3 = $&q3
  alterparam vc = 0.6
  reset
  stop when v(phase8) > $&rise8
  tran 2p $&tstop 0 2p
  delete all
  meas tran dline trig v(buf0) val=$&half rise=1 targ v(phase8) val=$&half rise=1
  let fast[k] = dline
  alterparam vc = 0.4
  reset
  stop when v(phase8) > $&rise8
  tran 2p $&tstop 0 2p
  delete all
  meas tran dline trig v(buf0) val=$&half rise=1 targ v(phase8) val=$&half rise=1
  let slow[k] = dline
  let k = k + 1
end

* overlap of adjacent bands, as a share of the narrower span
let k = 0
while k lt 15
  let span_a = slow[k] - fast[k]
  let span_b = slow[k+1] - fast[k+1]
  let narrow = span_a
  if span_b lt span_a
    let narrow = span_b
  end
  let overlap[k] = 100*(slow[k] - fast[k+1])/narrow
  let k = k + 1
end

* delay gain of the band that the search keeps at 2.0 GHz
let pick = 0
let k = 0
while k lt 16
  if fast[k] lt 500e-12
    let pick = k
  end
  let k = k + 1
end
let q1 = floor(pick/2)
let q2 = floor(pick/4)
let q3 = floor(pick/8)
let r0 = pick - 2*q1
let r1 = q1 - 2*q2
let r2 = q2 - 2*q3
alterparam b0 = $&r0
alterparam b1 = $&r1
alterparam b2 = $&r2
alterparam b3 = $&q3
let k = 0
while k lt 4
  let vnow = vpoints[k]
  alterparam vc = $&vnow
  reset
  stop when v(phase8) > $&rise8
  tran 2p $&tstop 0 2p
  delete all
  meas tran dline trig v(buf0) val=$&half rise=1 targ v(phase8) val=$&half rise=1
  let near[k] = dline
  let k = k + 1
end
let dv = 0.02*vsup*1000
let kdl_lo = 1e12*(slow[pick] - near[0])/dv
let kdl_mid = 1e12*(near[1] - near[2])/dv
let kdl_hi = 1e12*(near[3] - fast[pick])/dv

* figures
let line_min_ps = 1e12*fast[0]
let line_max_ps = 1e12*slow[15]
let overlap_min_pct = vecmin(overlap)
let band_2g0 = pick
let fast_ps = 1e12*fast
let slow_ps = 1e12*slow
print fast_ps slow_ps overlap
echo "line_min_ps = $&line_min_ps"
echo "line_max_ps = $&line_max_ps"
echo "overlap_min_pct = $&overlap_min_pct"
echo "band_2g0 = $&band_2g0"
echo "kdl_lo_ps_per_mv = $&kdl_lo"
echo "kdl_mid_ps_per_mv = $&kdl_mid"
echo "kdl_hi_ps_per_mv = $&kdl_hi"

* passive spread that this run saw
echo "res_scale_run = $&res_run"
echo "cap_scale_run = $&cap_run"
.endc
.end
