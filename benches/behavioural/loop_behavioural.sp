* Horvek loop, behavioural reference model (not part of the product)

.param vdd=0.7
.include beh_blocks.inc

Vsupply vdd 0 {vdd}
Xref tap0 beh_refclk period=500p edge=15p start=100p
Xline tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl beh_line dmid=473p kdl=0.6n
Xpfd tap0 tap8 arm up dn beh_pfd
Xpump up dn preset vctrl beh_pump icp=50u level=0.6
Cfilter vctrl 0 200f
* The pump is a pure current source, so vctrl needs a DC path at the operating point.
Rhold vctrl 0 1t

* arm, then release from the fast edge
Varm arm 0 PWL(0 0 0.75n 0 0.765n {vdd})
Vpreset preset 0 PWL(0 {vdd} 1.785n {vdd} 1.8n 0)

.option method=trap
.tran 0.5p 60n 0 0.5p
.meas tran vctrl_final find v(vctrl) at=60n
.include beh_phase_error.inc
.end
