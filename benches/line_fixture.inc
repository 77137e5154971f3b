* Delay line with its bias, controls, reference and receiver loads
* Decks set vc, b0 to b3, tref and dvdd (a supply offset) with .param after this include, or with alterparam.
.param vc=0.6 b0=0 b1=0 b2=0 b3=0 tref=10n dvdd=0
.include ../circuits/horvek_line.sp
.option method=trap rshunt=1e10
.csparam half={vdd/2}
.csparam vsup={vdd}

* supply, bias and controls
vdd vdd 0 {vdd+dvdd}
Xbmr nbias vdd 0 horvek_bmr
vc vctrl 0 {vc*vdd}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vb3 band3 0 {b3*vdd}

* Reference through 200 ohm with 15 ps edges, a clock of period tref from 100 ps. The
* default 10 ns gives a single-edge deck one edge, while a running-line deck sets tref
* to the reference period and reads a later edge.
vin ref_src 0 pulse(0 {vdd} 100p 15p 15p {tref/2-15p} {tref})
Rin ref_src ref 200

Xline ref vctrl nbias band0 band1 band2 band3 buf0 buf0s phase1 phase2 phase3 phase4
+ phase5 phase6 phase7 phase8 sense2 sense3 sense5 sense8 vdd 0 horvek_line

* The latches start cleared, so every output's first rise follows its tap's first rise. An
* operating point of a bare latch sits at its metastable point, and the first edges that come
* out of it are not counted alike. Both latch nodes are set, because with q alone the macro's
* operating point failed to converge at ss.
.ic v(xline.q0)=0 v(xline.q1)=0 v(xline.q2)=0 v(xline.q3)=0 v(xline.q4)=0 v(xline.q5)=0
+ v(xline.q6)=0 v(xline.q7)=0 v(xline.q8)=0
.ic v(xline.xduty0.qn)={vdd} v(xline.xduty1.qn)={vdd} v(xline.xduty2.qn)={vdd}
+ v(xline.xduty3.qn)={vdd} v(xline.xduty4.qn)={vdd} v(xline.xduty5.qn)={vdd}
+ v(xline.xduty6.qn)={vdd} v(xline.xduty7.qn)={vdd} v(xline.xduty8.qn)={vdd}

* Receiver loads. Every 20 fF load is scaled by cap_scale, as the macro's own load on buf0
* is, so buf0 and phase8 stay matched at every corner. The detector inputs, real or dummy, are
* left out, because in the macro they load every output alike.
Cl0 buf0 0 {20f*cap_scale}
Cl1 phase1 0 {20f*cap_scale}
Cl2 phase2 0 {20f*cap_scale}
Cl3 phase3 0 {20f*cap_scale}
Cl4 phase4 0 {20f*cap_scale}
Cl5 phase5 0 {20f*cap_scale}
Cl6 phase6 0 {20f*cap_scale}
Cl7 phase7 0 {20f*cap_scale}
Cl8 phase8 0 {20f*cap_scale}

* The clock pins and trim on buf0s and the flop inputs on the sense copies, as capacitors that
* give each the delay it has in the macro at tt (19.6 ps from its tap)
Cl0s buf0s 0 3.5f
Cl2s sense2 0 0.6f
Cl3s sense3 0 0.6f
Cl5s sense5 0 0.6f
Cl8s sense8 0 1.2f
