* Horvek tuning curves: line delay against vctrl in every band
.include line_fixture.inc
.csparam res_run={res_scale}
.csparam cap_run={cap_scale}

.control
set noaskquit
* vectors made before the first analysis live in the const plot and outlast every run
let delay = vector(80)
let vpoints = vector(5)
let vpoints[0] = 0.40
let vpoints[1] = 0.45
let vpoints[2] = 0.50
let vpoints[3] = 0.55
let vpoints[4] = 0.60
let vnow = 0
let q1 = 0
let q2 = 0
let q3 = 0
let r0 = 0
let r1 = 0
let r2 = 0
let j = 0
* each run ends once phase8 has risen, and 3 ns is far more than any band needs
let tstop = 3e-9
let rise8 = 0.8*vsup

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
  let j = 4
  while j ge 0
    let vnow = vpoints[j]
    alterparam vc = $&vnow
    reset
    stop when v(phase8) > $&rise8
    tran 2p $&tstop 0 2p
    delete all
    meas tran dline trig v(buf0) val=$&half rise=1 targ v(phase8) val=$&half rise=1
    let delay[5*k + j] = dline
    let j = j - 1
  end
  let k = k + 1
end

* one line a band: delays in ps at 0.40, 0.45, 0.50, 0.55 and 0.60 vdd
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

* passive spread that this run saw
echo "res_scale_run = $&res_run"
echo "cap_scale_run = $&cap_run"
.endc
.end
