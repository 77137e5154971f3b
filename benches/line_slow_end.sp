* Horvek delay line: the slow end alone, band 15 at 0.4 vdd on a running line
.include line_fixture.inc
.csparam res_run={res_scale}
.csparam cap_run={cap_scale}

* vref's operating point pinned at vdd/2, as in the delay-line bench
.ic v(xline.xbias.vref)={vdd/2}

.control
set noaskquit
let edge = 2
let tnow = 0
let tstop = 0
let dnow = -1
let tries = 0
let again = 1

alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam vc = 0.4

* The run clocks the line near the delay it measures and reads the second edge, by the delay-line
* bench's rule: a run whose delay misses its period by more than 10% is repeated at the measured
* delay, and one whose edge never arrives at twice the period. The first period is the slow end
* at ff, 105 C and 0.665 V, where the row that reads this bench sits.
let est = 650e-12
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
  echo "line_slow_end: no edge came through the line in band 15 within three runs, so no figure is given"
  quit
end

let line_max_ps = 1e12*dnow
let slow_tref_ps = 1e12*tnow
echo "line_max_ps = $&line_max_ps"
echo "slow_tref_ps = $&slow_tref_ps"
echo "slow_runs = $&tries"

* passive spread that this run saw
echo "res_scale_run = $&res_run"
echo "cap_scale_run = $&cap_run"
.endc
.end
