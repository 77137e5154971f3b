* horvek_bias split bias: fixed leg from the beta-multiplier plus a degenerated pair on vctrl
.subckt horvek_bias vctrl nbias vbn vbp vdd vss
* nbias low-pass into the fixed leg and the tails
* Thermal noise on nbias would move all nine stages together. nbias only sets currents, so we
* filter it at 2 MHz, far under the loop bandwidth. A 0.2 MHz pole took as much noise out but
* left the stages under 10% of their current 0.1 us after a 1 us supply ramp at ss.
* 40k: about 20 uV of gate-leakage drop at ss, and its own noise is under 0.1 ps of jitter
Rnb nbias nbf {40k*res_scale}
* 1.9 pF and about 0.08 pF of stack gate make 2 pF, a 2 MHz pole with Rnb
Cnb nbf vss {1.9p*cap_scale}

* fixed leg on the filtered nbias, 70 to 80% of the stage current
* a stack of eight as the beta-multiplier's diode, 90 of its 128 fins (29 uA at tt)
Nf_1 sum nbf f_1 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nf_2 f_1 nbf f_2 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nf_3 f_2 nbf f_3 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nf_4 f_3 nbf f_4 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nf_5 f_4 nbf f_5 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nf_6 f_5 nbf f_6 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nf_7 f_6 nbf f_7 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nf_8 f_7 nbf vss vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n

* control pair
* The vctrl side has an eighth of the reference side's fins, so the pair balances above 0.5 vdd.
* That tilts its gain toward the fast edge, where the delay falls as 1/I^2 and the stacks
* lose headroom, and keeps the delay gain within 30% over the window.
Nc1 sum vctrl s1 vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* 32 fins, eight times the vctrl side
Nc2 vdd vref s2 vss nmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
* with the half tails, sets the pair's linear range near 1.5 times the control window
Rdeg s1 s2 {2k*res_scale}
* Half tails, each a copy of the fixed leg, so the tail is twice the fixed leg. Most of it flows on
* the reference side over the window, and a smaller tail leaves the tilt too strong for the range.
Nt1_1 s1 nbf t1_1 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt1_2 t1_1 nbf t1_2 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt1_3 t1_2 nbf t1_3 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt1_4 t1_3 nbf t1_4 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt1_5 t1_4 nbf t1_5 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt1_6 t1_5 nbf t1_6 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt1_7 t1_6 nbf t1_7 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt1_8 t1_7 nbf vss vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
* second half tail, as Nt1
Nt2_1 s2 nbf t2_1 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt2_2 t2_1 nbf t2_2 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt2_3 t2_2 nbf t2_3 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt2_4 t2_3 nbf t2_4 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt2_5 t2_4 nbf t2_5 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt2_6 t2_5 nbf t2_6 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt2_7 t2_6 nbf t2_7 vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n
Nt2_8 t2_7 nbf vss vss nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4928n pdej=4928n

* 0.5 vdd reference, filtered to 0.5 MHz so supply ripple does not steer the pair
Rtop vdd vdiv {400k*res_scale}
Rbot vdiv vss {400k*res_scale}
Rf vdiv vref {100k*res_scale}
Cf vref vss {1p*cap_scale}

* Both legs sum in a low-density pmos diode and are copied to the stack diodes. The stack
* diodes need about 0.5 V of gate drive at ss, which would leave the pair in triode on vbp.
* 32 fins keep the diode's drop small, so the pair's drain sits well above vctrl less a threshold
Np0 sum sum vdd vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
* copy into the vbn stack at three times the sum, 96 fins, because the stage's stacks are three times as wide
Np1 vbn sum vdd vdd pmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=5252n pdej=5252n
* vbn diode, the stage's nmos stack at 1:1
Nnd1 vbn vbn dn1 vss nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2012n pdej=2012n
* second device of the vbn stack
Nnd2 dn1 vbn vss vss nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2012n pdej=2012n

* copy into a single nmos diode, which sinks the vbp stack's current with little headroom
Np2 ns sum vdd vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
* 16 fins, low density so Nns2 stays saturated with vbp near 0.2 V at ss
Nns ns ns vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
* 48 fins, three times Nns at its density, sinks three times the sum for the wider pmos stacks
Nns2 vbp ns vss vss nmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n
* vbp diode, the stage's pmos stack at 1:1
Npd1 vbp vbp dp1 vdd pmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n
* second device of the vbp stack
Npd2 dp1 vbp vdd vdd pmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n

* decaps: vbp to vdd and vbn to vss, so supply ripple leaves each starving vgs alone
Cdp vbp vdd {200f*cap_scale}
Cdn vbn vss {200f*cap_scale}

Cw1 s1 vss {cwire}
Cw2 s2 vss {cwire}
Cw3 vdiv vss {cwire}
Cw4 sum vss {cwire}
Cw5 dn1 vss {cwire}
Cw6 ns vss {cwire}
Cw7 dp1 vss {cwire}
Cw8 vref vss {cwire}
Cw9 nbf vss {cwire}
Cw10 f_1 vss {cwire}
Cw11 f_2 vss {cwire}
Cw12 f_3 vss {cwire}
Cw13 f_4 vss {cwire}
Cw14 f_5 vss {cwire}
Cw15 f_6 vss {cwire}
Cw16 f_7 vss {cwire}
Cw17 t1_1 vss {cwire}
Cw18 t1_2 vss {cwire}
Cw19 t1_3 vss {cwire}
Cw20 t1_4 vss {cwire}
Cw21 t1_5 vss {cwire}
Cw22 t1_6 vss {cwire}
Cw23 t1_7 vss {cwire}
Cw24 t2_1 vss {cwire}
Cw25 t2_2 vss {cwire}
Cw26 t2_3 vss {cwire}
Cw27 t2_4 vss {cwire}
Cw28 t2_5 vss {cwire}
Cw29 t2_6 vss {cwire}
Cw30 t2_7 vss {cwire}
.ends horvek_bias
