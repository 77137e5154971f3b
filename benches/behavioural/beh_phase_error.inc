* Phase error of tap 8 against tap 0 plus T, cycle by cycle, for the behavioural loop decks

.control
set num_threads=1
run

* references
let vmid = 0.5*v(vdd)[0]
let tstop = time[length(time) - 1]
meas tran t_release when v(preset)=$&vmid fall=1 > /dev/null
meas tran t_first when v(tap0)=$&vmid rise=1 > /dev/null
meas tran t_second when v(tap0)=$&vmid rise=2 > /dev/null
let period = t_second - t_first

* Only edges whose tap 8 copy falls inside the run are paired, so every meas below must succeed.
let ncycles = floor((tstop - t_first - 1.5*period)/period) + 1
let phase_error = vector(ncycles)*0
let measure_failures = 0
let opening = -1
let n = 1
while n le ncycles
  let t_tap0 = -1
  let t_tap8 = -1
  meas tran t_tap0 when v(tap0)=$&vmid rise=$&n > /dev/null
  meas tran t_tap8 when v(tap8)=$&vmid rise=$&n > /dev/null
  if t_tap0 lt 0 or t_tap8 lt 0
    let measure_failures = measure_failures + 1
  end
  let phase_error[n - 1] = t_tap8 - t_tap0 - period
  if opening lt 0 and t_tap8 gt t_release
    let opening = n - 1
  end
  let n = n + 1
end
if opening lt 0 or ncycles - opening lt 26
  echo "error: too few cycles after release"
  let measure_failures = measure_failures + 1
end

* settling
let tolerance = 2e-12
let last_outside = opening - 1
let k = opening
while k lt ncycles
  if abs(phase_error[k]) ge tolerance
    let last_outside = k
  end
  let k = k + 1
end

* last 16 and last 10 cycles
let static_sum = 0
let k = ncycles - 16
while k lt ncycles
  let static_sum = static_sum + phase_error[k]
  let k = k + 1
end
let worst_tail = 0
let k = ncycles - 10
while k lt ncycles
  if abs(phase_error[k]) gt worst_tail
    let worst_tail = abs(phase_error[k])
  end
  let k = k + 1
end

let locked = 0
if worst_tail lt tolerance and measure_failures eq 0
  let locked = 1
end
let static_error_ps = static_sum/16*1e12
let opening_error_ps = phase_error[opening]*1e12
let g_measured = 1 - phase_error[opening + 1]/phase_error[opening]
let lock_cycles = last_outside + 1 - opening
let cycles_measured = ncycles - opening

print measure_failures
print cycles_measured
print locked
print static_error_ps
print opening_error_ps
print g_measured
if locked eq 1
  print lock_cycles
end

* Batch mode runs the transient a second time when the control section comes from an include.
quit
.endc
