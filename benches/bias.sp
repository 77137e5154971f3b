* Horvek bias start-up on slow supply ramps
.param tramp=1u
.option method=trap rshunt=1e10
.csparam vsup={vdd}
.csparam res_run={res_scale}
.csparam cap_run={cap_scale}
.csparam cwire_run={cwire}

* supply ramps from zero over tramp
vdd vdd 0 dc 0 pwl(0 0 {tramp} {vdd} {1.2*tramp} {vdd})

Xbmr nbias vdd 0 horvek_bmr
* vctrl held at mid-rail, as the preset does
Rtop vdd vctrl 100k
Rbot vctrl 0 100k
Xbias vctrl nbias vbn vbp vdd 0 horvek_bias

* the stage current that the bias sets, read in a copy of a starving stack
Nprobe probe vbn probe1 0 nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2012n pdej=2012n
Nprobe1 probe1 vbn 0 0 nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2012n pdej=2012n
vprobe vdd probe 0
* The pump, its own bias loop included, with one switch held on in each of two copies. vctrl is
* held at 0.5 vdd along the ramp, and the holding sources read the up and down currents.
Xpump_up vdd 0 nbias 0 0 0 vctrl_up lo_up hi_up vdd 0 horvek_pump
Xpump_dn 0 vdd nbias 0 0 0 vctrl_dn lo_dn hi_dn vdd 0 horvek_pump
vhold_up vctrl_up 0 dc 0 pwl(0 0 {tramp} {0.5*vdd} {1.2*tramp} {0.5*vdd})
vhold_dn vctrl_dn 0 dc 0 pwl(0 0 {tramp} {0.5*vdd} {1.2*tramp} {0.5*vdd})

.control
set noaskquit

* Settled pump currents from an operating point on a steady supply. The DC values go back to 0 V
* afterwards, because each ramp's transient starts from the operating point of its DC values.
let vhalf = vsup/2
alter vdd dc = $&vsup
alter vhold_up dc = $&vhalf
alter vhold_dn dc = $&vhalf
op
let up_settled = i(vhold_up)
let dn_settled = -i(vhold_dn)
set up_settled = $&up_settled
set dn_settled = $&dn_settled
let up_settled_ua = up_settled*1e6
let dn_settled_ua = dn_settled*1e6
echo "pump_up_settled_ua = $&up_settled_ua"
echo "pump_dn_settled_ua = $&dn_settled_ua"
alter vdd dc = 0
alter vhold_up dc = 0
alter vhold_dn dc = 0

alterparam tramp = 1u
reset
* 0.5 ns steps, because with the pumps on nbias 2 ns steps ended in a time-step abort at ff
tran 0.5n 1.2u 0 0.5n
meas tran i_stage_fast avg i(vprobe) from=1.1u to=1.2u
meas tran up_fast avg i(vhold_up) from=1.1u to=1.2u
meas tran dn_fast avg i(vhold_dn) from=1.1u to=1.2u
set stage_fast = $&i_stage_fast
set up_fast = $&up_fast
set dn_fast = $&dn_fast

alterparam tramp = 100u
reset
* 20 ns steps, because with the pumps on nbias 100 ns steps ended in a time-step abort at ff
tran 20n 120u 0 20n
meas tran i_stage_slow avg i(vprobe) from=110u to=120u
meas tran up_slow avg i(vhold_up) from=110u to=120u
meas tran dn_slow avg i(vhold_dn) from=110u to=120u
set stage_slow = $&i_stage_slow
set up_slow = $&up_slow
set dn_slow = $&dn_slow

* a reference that never started draws nA, so floors well under the design current decide
let stage_ok = ($stage_fast gt 10e-6) and ($stage_slow gt 10e-6)

* Each pump current must reach 90% of its settled value by the end of each ramp, and the settled
* values must be real currents, since an operating point can also find the stalled state.
let settled_ok = ($up_settled gt 10e-6) and ($dn_settled gt 10e-6)
let up_ok = ($up_fast gt 0.9*$up_settled) and ($up_slow gt 0.9*$up_settled)
let dn_ok = (-$dn_fast gt 0.9*$dn_settled) and (-$dn_slow gt 0.9*$dn_settled)
let pump_started = settled_ok and up_ok and dn_ok
let up_fast_pct = 100*$up_fast/$up_settled
let up_slow_pct = 100*$up_slow/$up_settled
let dn_fast_pct = -100*$dn_fast/$dn_settled
let dn_slow_pct = -100*$dn_slow/$dn_settled
echo "pump_up_fast_pct = $&up_fast_pct"
echo "pump_up_slow_pct = $&up_slow_pct"
echo "pump_dn_fast_pct = $&dn_fast_pct"
echo "pump_dn_slow_pct = $&dn_slow_pct"
echo "pump_started = $&pump_started"
let started = stage_ok and pump_started
echo "started = $&started"

* passive spread that this run saw
echo "res_scale_run = $&res_run"
echo "cap_scale_run = $&cap_run"
echo "cwire_run = $&cwire_run"
.endc
.end
