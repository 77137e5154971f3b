* Delay line with its bias, controls and receiver loads, for the delay-line and tuning benches
.param vc=0.6 b0=0 b1=0 b2=0 b3=0
.include ../circuits/horvek_line.sp
.option method=trap rshunt=1e10
.csparam half={vdd/2}
.csparam vsup={vdd}

* supply, bias and controls
vdd vdd 0 {vdd}
Xbmr nbias vdd 0 horvek_bmr
vc vctrl 0 {vc*vdd}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vb3 band3 0 {b3*vdd}

* reference through 200 ohm with 15 ps edges; one rising edge a run
vin ref_src 0 pulse(0 {vdd} 100p 15p 15p 5n 10n)
Rin ref_src ref 200

Xline ref vctrl nbias band0 band1 band2 band3 buf0 buf0s phase1 phase2 phase3 phase4
+ phase5 phase6 phase7 phase8 vdd 0 horvek_line

* 20 fF receiver loads, and buf0s with the sense-clock load it sees in the macro
Cl0 buf0 0 20f
Cl0s buf0s 0 20f
Cl1 phase1 0 20f
Cl2 phase2 0 20f
Cl3 phase3 0 20f
Cl4 phase4 0 20f
Cl5 phase5 0 20f
Cl6 phase6 0 20f
Cl7 phase7 0 20f
Cl8 phase8 0 20f
