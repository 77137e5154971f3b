* Horvek bias start-up on slow supply ramps
.param tramp=1u
.option method=trap rshunt=1e10
.csparam vsup={vdd}
.csparam res_run={res_scale}
.csparam cap_run={cap_scale}
.csparam cwire_run={cwire}

* supply ramps from zero over tramp
vdd vdd 0 pwl(0 0 {tramp} {vdd} {1.2*tramp} {vdd})

Xbmr nbias vdd 0 horvek_bmr
* vctrl held at mid-rail, as the preset does
Rtop vdd vctrl 100k
Rbot vctrl 0 100k
Xbias vctrl nbias vbn vbp vdd 0 horvek_bias

* the stage current that the bias sets, read in a copy of a starving stack
Nprobe probe vbn probe1 0 nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2012n pdej=2012n
Nprobe1 probe1 vbn 0 0 nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2012n pdej=2012n
vprobe vdd probe 0
* the pump mirror's share, read the same way
Nmirror mirror nbias 0 0 nmos_lvt l=800n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
vmirror vdd mirror 0

.control
set noaskquit
alterparam tramp = 1u
reset
tran 2n 1.2u 0 2n
meas tran i_stage_fast avg i(vprobe) from=1.1u to=1.2u
meas tran i_mirror_fast avg i(vmirror) from=1.1u to=1.2u
set stage_fast = $&i_stage_fast
set mirror_fast = $&i_mirror_fast

alterparam tramp = 100u
reset
tran 100n 120u 0 100n
meas tran i_stage_slow avg i(vprobe) from=110u to=120u
meas tran i_mirror_slow avg i(vmirror) from=110u to=120u
set stage_slow = $&i_stage_slow
set mirror_slow = $&i_mirror_slow

* a reference that never started draws nA, so floors well under the design current decide
let stage_ok = ($stage_fast gt 10e-6) and ($stage_slow gt 10e-6)
let mirror_ok = ($mirror_fast gt 5e-6) and ($mirror_slow gt 5e-6)
let started = stage_ok and mirror_ok
echo "started = $&started"

* passive spread that this run saw
echo "res_scale_run = $&res_run"
echo "cap_scale_run = $&cap_run"
echo "cwire_run = $&cwire_run"
.endc
.end
