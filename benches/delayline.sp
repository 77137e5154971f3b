* Horvek delay line: range, band overlap and delay gain on a running line
.include line_fixture.inc
.csparam res_run={res_scale}
.csparam cap_run={cap_scale}

* No row reads the delay gains, so CI runs this deck with gain_pass=0 and the ranges alone.
.param gain_pass=1
.csparam gain_run={gain_pass}

* The reference divider's filter holds vref through a supply step of a few nanoseconds, as it
* does through 50 MHz ripple. Its operating point is pinned at vdd/2 so the supply-step run
* keeps the unstepped reference.
.ic v(xline.xbias.vref)={vdd/2}

.control
set noaskquit
* vectors made before the first analysis live in the const plot and outlast every run
let fast = vector(16)
let slow = vector(16)
let fast_tref = vector(16)
let slow_tref = vector(16)
let overlap = vector(15)
let vpoints = vector(7)
let vpoints[0] = 0.40
let vpoints[1] = 0.42
let vpoints[2] = 0.49
let vpoints[3] = 0.50
let vpoints[4] = 0.51
let vpoints[5] = 0.58
let vpoints[6] = 0.60
let near = vector(7)
let segment = vector(6)
let edge = 2
let band = 0
let vnow = 0
let est = 0
let tnow = 0
let tstop = 0
let dnow = 0
let tries = 0
let again = 0
let pick = 0
let span_a = 0
let span_b = 0
let narrow = 0
let q1 = 0
let q2 = 0
let q3 = 0
let r0 = 0
let r1 = 0
let r2 = 0
let dvdd_now = 0
let stepped = 0

* Each run clocks the line at a period close to the delay it measures and reads the second edge,
* because the band loads of an idle line sit at the rail and its first edge reads up to 12% long.
* The second edge is within 0.2% of the fourth.
* A run whose delay misses its period by more than 10%, or whose edge never arrives, is repeated
* at the measured delay (or a doubled period). The edges are counted before the measure, because
* a failed measure voids the whole run.

let k = 0
let side = 0
while k lt 16
  let side = 0
  while side lt 2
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
    let vnow = 0.6 - 0.2*side

    * period estimate from the bands already measured
    let est = 300e-12
    if side eq 1
      let est = 1.3*fast[k]
    end
    if k ge 1
      if side eq 0
        let est = 1.1*fast[k-1]
      else
        let est = 1.1*slow[k-1]
      end
    end
    if k ge 2
      if side eq 0
        let est = fast[k-1]*fast[k-1]/fast[k-2]
      else
        let est = slow[k-1]*slow[k-1]/slow[k-2]
      end
    end

    alterparam vc = $&vnow
    let tries = 0
    let again = 1
    while again gt 0
      let tnow = est
      let tstop = 200e-12 + (edge - 1)*tnow + 1.3*est
      alterparam tref = $&tnow
      reset
      * 4 ps steps read within 0.5 ps of 2.5 ps steps at tt, in 55% of the time
      tran 4p $&tstop 0 4p
      let dnow = -1
      let npts = length(v(phase8))
      let lasta = npts - 1
      let lastb = npts - 2
      let above = v(buf0) gt half
      let before = above[0,$&lastb]
      let after = above[1,$&lasta]
      let rises_ref = floor(mean(after gt before)*lasta + 0.5)
      let above = v(phase8) gt half
      let before = above[0,$&lastb]
      let after = above[1,$&lasta]
      let rises_out = floor(mean(after gt before)*lasta + 0.5)
      if (rises_ref ge edge) and (rises_out ge edge)
        meas tran dline trig v(buf0) val=$&half rise=$&edge targ v(phase8) val=$&half rise=$&edge
        let dnow = dline
      end
      destroy all
      let tries = tries + 1
      let again = 0
      if dnow lt 0
        let est = 2*est
        let again = 1
      else
        if abs(dnow - tnow) gt 0.1*dnow
          let est = dnow
          let again = 1
        end
      end
      if tries ge 3
        let again = 0
      end
    end
    if dnow lt 0
      echo "delayline: no edge came through the line in band $&k within three runs, so no figure is given"
      quit
    end

    if side eq 0
      let fast[k] = dnow
      let fast_tref[k] = tnow
    else
      let slow[k] = dnow
      let slow_tref[k] = tnow
    end
    let side = side + 1
  end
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

* the band that the search keeps at 2.0 GHz, measured across the window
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
if gain_run gt 0.5
  alterparam b0 = $&r0
  alterparam b1 = $&r1
  alterparam b2 = $&r2
  alterparam b3 = $&q3
  let near[0] = slow[pick]
  let near[6] = fast[pick]

  * the last pass repeats 0.5 vdd with the supply 5 mV up and vctrl and vref held
  let j = 1
  while j lt 7
    let stepped = 0
    let vnow = vpoints[j]
    let dvdd_now = 0
    if j eq 6
      let vnow = 0.5
      let dvdd_now = 5e-3
      let stepped = 1
    end
    let est = fast[pick] + (slow[pick] - fast[pick])*(0.6 - vnow)/0.2
    alterparam vc = $&vnow
    alterparam dvdd = $&dvdd_now
    let tries = 0
    let again = 1
    while again gt 0
      let tnow = est
      let tstop = 200e-12 + (edge - 1)*tnow + 1.3*est
      alterparam tref = $&tnow
      reset
      tran 4p $&tstop 0 4p
      let dnow = -1
      let npts = length(v(phase8))
      let lasta = npts - 1
      let lastb = npts - 2
      let above = v(buf0) gt half
      let before = above[0,$&lastb]
      let after = above[1,$&lasta]
      let rises_ref = floor(mean(after gt before)*lasta + 0.5)
      let above = v(phase8) gt half
      let before = above[0,$&lastb]
      let after = above[1,$&lasta]
      let rises_out = floor(mean(after gt before)*lasta + 0.5)
      if (rises_ref ge edge) and (rises_out ge edge)
        meas tran dline trig v(buf0) val=$&half rise=$&edge targ v(phase8) val=$&half rise=$&edge
        let dnow = dline
      end
      destroy all
      let tries = tries + 1
      let again = 0
      if dnow lt 0
        let est = 2*est
        let again = 1
      end
      if tries ge 3
        let again = 0
      end
    end
    if dnow lt 0
      echo "delayline: no edge came through the line at $&vnow vdd within three runs, so no figure is given"
      quit
    end
    if stepped eq 1
      let stepped_delay = dnow
    else
      let near[j] = dnow
    end
    let j = j + 1
  end
  alterparam dvdd = 0

  * delay gain over the window and at the 2.0 GHz lock point
  let dv = 0.02*vsup*1000
  let kdl_lo = 1e12*(near[0] - near[1])/dv
  let kdl_mid = 1e12*(near[2] - near[4])/dv
  let kdl_hi = 1e12*(near[5] - near[6])/dv
  let j = 0
  while j lt 6
    let segment[j] = 1e12*(near[j] - near[j+1])/((vpoints[j+1] - vpoints[j])*vsup*1000)
    let j = j + 1
  end
  let kdl_2g0 = segment[0]
  let j = 0
  while j lt 6
    if near[j] ge 500e-12
      let kdl_2g0 = segment[j]
    end
    let j = j + 1
  end
  let line_vdd = 1e12*(stepped_delay - near[3])/5
end

* figures
let line_min_ps = 1e12*fast[0]
let line_max_ps = 1e12*slow[15]
let overlap_min_pct = vecmin(overlap)
let band_2g0 = pick
let fast_ps = 1e12*fast
let slow_ps = 1e12*slow
let fast_tref_ps = 1e12*fast_tref
let slow_tref_ps = 1e12*slow_tref
let near_ps = 1e12*near
print fast_ps fast_tref_ps slow_ps slow_tref_ps
print overlap
echo "line_min_ps = $&line_min_ps"
echo "line_max_ps = $&line_max_ps"
echo "overlap_min_pct = $&overlap_min_pct"
echo "band_2g0 = $&band_2g0"
if gain_run gt 0.5
  print vpoints near_ps
  echo "kdl_lo_ps_per_mv = $&kdl_lo"
  echo "kdl_mid_ps_per_mv = $&kdl_mid"
  echo "kdl_hi_ps_per_mv = $&kdl_hi"
  echo "kdl_2g0_ps_per_mv = $&kdl_2g0"
  echo "line_vdd_ps_per_mv = $&line_vdd"
end

* passive spread that this run saw
echo "res_scale_run = $&res_run"
echo "cap_scale_run = $&cap_run"
.endc
.end
