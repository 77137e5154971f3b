* Horvek tuning curves: line delay against vctrl in every band, on a running line
.include line_fixture.inc
.csparam res_run={res_scale}
.csparam cap_run={cap_scale}

* as in the delay-line bench, so that the band ends read alike in both
.ic v(xline.xbias.vref)={vdd/2}

.control
set noaskquit
* vectors made before the first analysis live in the const plot and outlast every run
let delay = vector(80)
let period = vector(80)
let fast = vector(16)
let slow = vector(16)
let vpoints = vector(5)
let vpoints[0] = 0.40
let vpoints[1] = 0.45
let vpoints[2] = 0.50
let vpoints[3] = 0.55
let vpoints[4] = 0.60
let order = vector(5)
let order[0] = 4
let order[1] = 0
let order[2] = 3
let order[3] = 2
let order[4] = 1
let edge = 2
let vnow = 0
let est = 0
let tnow = 0
let tstop = 0
let dnow = 0
let tries = 0
let again = 0
let q1 = 0
let q2 = 0
let q3 = 0
let r0 = 0
let r1 = 0
let r2 = 0
let j = 0
let n = 0

* Each run clocks the line at a period close to the delay it measures and reads the second edge,
* as the delay-line bench does, because an idle line's first edge reads up to 12% long. The
* window's ends (0.60, then 0.40 vdd) take that bench's period estimates and repeats, so they
* read its fast and slow ends. The points between start from the straight line between the ends.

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
  let n = 0
  while n lt 5
    let j = order[n]
    let vnow = vpoints[j]

    * period estimate, from the bands already measured at the ends
    let est = fast[k] + (slow[k] - fast[k])*(0.6 - vnow)/0.2
    if j eq 4
      let est = 300e-12
      if k ge 1
        let est = 1.1*fast[k-1]
      end
      if k ge 2
        let est = fast[k-1]*fast[k-1]/fast[k-2]
      end
    end
    if j eq 0
      let est = 1.3*fast[k]
      if k ge 1
        let est = 1.1*slow[k-1]
      end
      if k ge 2
        let est = slow[k-1]*slow[k-1]/slow[k-2]
      end
    end

    * A run whose delay misses its period by more than 10%, or whose edge never arrives, is
    * repeated at the measured delay (or a doubled period). The edges are counted before the
    * measure, because a failed measure voids the whole run.
    alterparam vc = $&vnow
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
      echo "tuning: no edge came through the line in band $&k at $&vnow vdd within three runs"
      quit
    end

    let delay[5*k + j] = dnow
    let period[5*k + j] = tnow
    if j eq 4
      let fast[k] = dnow
    end
    if j eq 0
      let slow[k] = dnow
    end
    let n = n + 1
  end
  let k = k + 1
end

* one line a band: delays in ps at 0.40, 0.45, 0.50, 0.55 and 0.60 vdd, then the periods they ran at
let k = 0
while k lt 16
  let d0 = 1e12*delay[5*k]
  let d1 = 1e12*delay[5*k+1]
  let d2 = 1e12*delay[5*k+2]
  let d3 = 1e12*delay[5*k+3]
  let d4 = 1e12*delay[5*k+4]
  echo "band $&k: $&d0 $&d1 $&d2 $&d3 $&d4"
  let k = k + 1
end
let k = 0
while k lt 16
  let d0 = 1e12*period[5*k]
  let d1 = 1e12*period[5*k+1]
  let d2 = 1e12*period[5*k+2]
  let d3 = 1e12*period[5*k+3]
  let d4 = 1e12*period[5*k+4]
  echo "period $&k: $&d0 $&d1 $&d2 $&d3 $&d4"
  let k = k + 1
end

* the line's ends, as the delay-line bench reads them
let line_min_ps = 1e12*fast[0]
let line_max_ps = 1e12*slow[15]
echo "line_min_ps = $&line_min_ps"
echo "line_max_ps = $&line_max_ps"

* passive spread that this run saw
echo "res_scale_run = $&res_run"
echo "cap_scale_run = $&cap_run"
.endc
.end
