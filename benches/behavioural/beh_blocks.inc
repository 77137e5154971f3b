* Horvek behavioural blocks for the reference loop (not part of the product)

* Control leg saturation
* Inside the window (0.4 to 0.6 vdd) the control trims the delay linearly. Outside it the
* trim saturates smoothly at 1.5 times its window value, as the control leg runs out of current.
.func trim(v) {abs((v - 0.5*vdd)/vdd) <= 0.1 ? (v - 0.5*vdd)/vdd
+ : sgn(v - 0.5*vdd)*(0.1 + 0.05*tanh((abs((v - 0.5*vdd)/vdd) - 0.1)/0.05))}

* Reference clock
.subckt beh_refclk out params: period=500p edge=15p start=100p
Vclock out 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2 - edge} {period})
.ends beh_refclk

* Starved stage
* A current set by vctrl charges cnode towards the rail picked by the input, and a comparator
* at vdd/2 restores the edge, so the stage delay is (vdd/2) cnode / I. The input steers the
* current over 40 mV rather than switching it, which spreads the turn-on over several time
* steps. A sharper switch quantizes every stage delay to the time step.
.subckt beh_stage in out vctrl params: tstage=59p kdl_stage=75f cnode=10f
Bcharge 0 x I = {cnode*0.5*vdd}/({tstage} - {kdl_stage*vdd}*trim(v(vctrl)))
+ * (max(tanh((v(in) - 0.5*vdd)/40m), 0)*tanh((vdd - v(x))/10m)
+ + min(tanh((v(in) - 0.5*vdd)/40m), 0)*tanh(v(x)/10m))
Cnode x 0 {cnode}
Bcompare out 0 V = 0.5*vdd*(1 + tanh((v(x) - 0.5*vdd)/40m))
.ends beh_stage

* Delay line, eight stages
.subckt beh_line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl params: dmid=473p kdl=0.6n
Xstage1 tap0 tap1 vctrl beh_stage tstage={dmid/8} kdl_stage={kdl/8}
Xstage2 tap1 tap2 vctrl beh_stage tstage={dmid/8} kdl_stage={kdl/8}
Xstage3 tap2 tap3 vctrl beh_stage tstage={dmid/8} kdl_stage={kdl/8}
Xstage4 tap3 tap4 vctrl beh_stage tstage={dmid/8} kdl_stage={kdl/8}
Xstage5 tap4 tap5 vctrl beh_stage tstage={dmid/8} kdl_stage={kdl/8}
Xstage6 tap5 tap6 vctrl beh_stage tstage={dmid/8} kdl_stage={kdl/8}
Xstage7 tap6 tap7 vctrl beh_stage tstage={dmid/8} kdl_stage={kdl/8}
Xstage8 tap7 tap8 vctrl beh_stage tstage={dmid/8} kdl_stage={kdl/8}
.ends beh_line

* Armed three-state PFD
* The reference flop is held in reset until the arming flop has seen a feedback edge, and the
* feedback flop until arm is asserted. Every XSPICE delay is set here because the defaults are 1 ns.
* The AND gate carries 28 ps so that the reset pulse comes to 40 ps with the flop delays.
* adc_bridge switches at the first time point past vdd/2, so the detector resolves one maximum
* time step (0.5 ps in the loop decks) and has a dead zone of that size.
.subckt beh_pfd ref fb arm up dn
Aref [ref fb arm] [ref_d fb_d arm_d] beh_pfd_adc
Ahigh high beh_pfd_high
Aarm arm_d fb_d null disarm arm_q null beh_pfd_flop
Adisarm arm_d disarm beh_pfd_inv
Aunarmed arm_q unarmed beh_pfd_inv
Aupflop high ref_d null up_reset up_d null beh_pfd_flop
Adnflop high fb_d null dn_reset dn_d null beh_pfd_flop
Aboth [up_d dn_d] both beh_pfd_and
Aupreset [both unarmed] up_reset beh_pfd_or
Adnreset [both disarm] dn_reset beh_pfd_or
Apump [up_d dn_d] [up dn] beh_pfd_dac
.model beh_pfd_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model beh_pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=5p t_fall=5p)
.model beh_pfd_high d_pullup(load=1f)
.model beh_pfd_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model beh_pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model beh_pfd_or d_or(rise_delay=1p fall_delay=1p)
.model beh_pfd_and d_and(rise_delay=28p fall_delay=1p)
.ends beh_pfd

* Unarmed PFD
* Same detector with the arming flop left out. With the line shorter than T, every reference
* edge is then paired with its own delayed copy.
.subckt beh_pfd_unarmed ref fb arm up dn
Aref [ref fb] [ref_d fb_d] beh_pfd_adc
Ahigh high beh_pfd_high
Aupflop high ref_d null both_d up_d null beh_pfd_flop
Adnflop high fb_d null both_d dn_d null beh_pfd_flop
Aboth [up_d dn_d] both_d beh_pfd_and
Apump [up_d dn_d] [up dn] beh_pfd_dac
.model beh_pfd_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model beh_pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=5p t_fall=5p)
.model beh_pfd_high d_pullup(load=1f)
.model beh_pfd_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model beh_pfd_and d_and(rise_delay=28p fall_delay=1p)
.ends beh_pfd_unarmed

* Charge pump with preset switch
* Each pump current folds back within about 50 mV of its rail, as a real stack runs out of headroom.
.subckt beh_pump up dn preset vctrl params: icp=50u ron=1k level=0.6
Bpump 0 vctrl I = {icp}*max(1 - v(preset)/vdd, 0)
+ * (v(up)/vdd*tanh(max(vdd - v(vctrl), 0)/50m) - v(dn)/vdd*tanh(max(v(vctrl), 0)/50m))
Bpreset 0 vctrl I = max(v(preset)/vdd, 0)*({level*vdd} - v(vctrl))/{ron}
.ends beh_pump
