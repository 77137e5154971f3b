* Horvek delay line: the slow end (band 15 at 0.4 vdd) on a running line, by the delay-line bench's chain
.include line_fixture.inc
.csparam res_run={res_scale}
.csparam cap_run={cap_scale}

* vref's operating point pinned at vdd/2, as in the delay-line bench
.ic v(xline.xbias.vref)={vdd/2}

.control
set noaskquit
* vectors made before the first analysis live in the const plot and outlast every run
let fast = vector(16)
let slow = vector(16)
let fast_tref = vector(16)
let slow_tref = vector(16)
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

* The delay-line bench clocks each run at a period estimated from the bands below it, and the
* slow end's delay moves with that period by up to a few percent. So this deck runs the same chain
* of runs for the slow side, band 0's fast end first because band 0's slow estimate starts from it,
* and reads the same figure as the whole bench with 17 of its 38 runs. Each run below is the
* delay-line bench's own, line for line.

let k = 0
let side = 0
while k lt 16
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
      echo "line_slow_end: no edge came through the line in band $&k within three runs, so no figure is given"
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
  let side = 1
end

let line_max_ps = 1e12*slow[15]
let slow_ps = 1e12*slow
let slow_tref_ps = 1e12*slow_tref
print slow_ps slow_tref_ps
echo "line_max_ps = $&line_max_ps"

* passive spread that this run saw
echo "res_scale_run = $&res_run"
echo "cap_scale_run = $&cap_run"
.endc
.end
