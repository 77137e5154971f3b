* horvek_line input buffer, bias, ten stages, the duty stage and the phase buffers
* Stage 0 is the input dummy and stage 9 loads tap 8. Every tap from 0 to 8 drives one edge
* detector and one buffer input, real or dummy, so the taps are loaded alike.
.subckt horvek_line ref vctrl nbias band0 band1 band2 band3 buf0 buf0s phase1 phase2 phase3 phase4
+ phase5 phase6 phase7 phase8 sense2 sense3 sense5 sense8 vdd vss
Xin ref ref_line vdd vss horvek_inbuf
Xbias vctrl nbias vbn vbp vdd vss horvek_bias

Xs0 ref_line tap0 band0 band1 band2 band3 vbn vbp vdd vss horvek_stage
Xs1 tap0 tap1 band0 band1 band2 band3 vbn vbp vdd vss horvek_stage
Xs2 tap1 tap2 band0 band1 band2 band3 vbn vbp vdd vss horvek_stage
Xs3 tap2 tap3 band0 band1 band2 band3 vbn vbp vdd vss horvek_stage
Xs4 tap3 tap4 band0 band1 band2 band3 vbn vbp vdd vss horvek_stage
Xs5 tap4 tap5 band0 band1 band2 band3 vbn vbp vdd vss horvek_stage
Xs6 tap5 tap6 band0 band1 band2 band3 vbn vbp vdd vss horvek_stage
Xs7 tap6 tap7 band0 band1 band2 band3 vbn vbp vdd vss horvek_stage
Xs8 tap7 tap8 band0 band1 band2 band3 vbn vbp vdd vss horvek_stage
Xs9 tap8 tap9 band0 band1 band2 band3 vbn vbp vdd vss horvek_stage

* Phase k is set by the pulse of tap k and reset by the pulse of the tap half a period later,
* through a reset driver beside that tap. Phases 5 to 8 take theirs from taps 1 to 4 of the next
* reference cycle. Every detector has two drivers, real or dummy, and tap 4's drive buf0 and phase8.
Xduty0 tap0 tap1_n reset0 spare0a spare0b q0 vdd vss horvek_duty
Xduty1 tap1 tap2_n reset1 reset5 spare1 q1 vdd vss horvek_duty
Xduty2 tap2 tap3_n reset2 reset6 spare2 q2 vdd vss horvek_duty
Xduty3 tap3 tap4_n reset3 reset7 spare3 q3 vdd vss horvek_duty
Xduty4 tap4 tap5_n reset4 reset0 reset8 q4 vdd vss horvek_duty
Xduty5 tap5 tap6_n reset5 reset1 spare5 q5 vdd vss horvek_duty
Xduty6 tap6 tap7_n reset6 reset2 spare6 q6 vdd vss horvek_duty
Xduty7 tap7 tap8_n reset7 reset3 spare7 q7 vdd vss horvek_duty
Xduty8 tap8 tap9_n reset8 reset4 spare8 q8 vdd vss horvek_duty

* output phases
Xb0 q0 buf0 mid0 vdd vss horvek_phasebuf
Xb1 q1 phase1 mid1 vdd vss horvek_phasebuf
Xb2 q2 phase2 mid2 vdd vss horvek_phasebuf
Xb3 q3 phase3 mid3 vdd vss horvek_phasebuf
Xb4 q4 phase4 mid4 vdd vss horvek_phasebuf
Xb5 q5 phase5 mid5 vdd vss horvek_phasebuf
Xb6 q6 phase6 mid6 vdd vss horvek_phasebuf
Xb7 q7 phase7 mid7 vdd vss horvek_phasebuf
Xb8 q8 phase8 mid8 vdd vss horvek_phasebuf

* Copies of the taps at their own duty cycle for the sense flops, the lock window and the
* divider. Their first inverters give the inverted taps to the edge detectors. sense2, sense3
* and sense5 each drive one sampler input, so their copies have a small second inverter.
Xb0s tap0 buf0s mid0s vdd vss horvek_phasebuf
Xb2s tap2 sense2 tap2_n vdd vss horvek_line_sense
Xb3s tap3 sense3 tap3_n vdd vss horvek_line_sense
Xb5s tap5 sense5 tap5_n vdd vss horvek_line_sense
Xb8s tap8 sense8 tap8_n vdd vss horvek_phasebuf

* buffer inputs on the other taps, which invert them for the edge detectors
Xd1 tap1 tap1_n vdd vss horvek_line_tapload
Xd4 tap4 tap4_n vdd vss horvek_line_tapload
Xd6 tap6 tap6_n vdd vss horvek_line_tapload
Xd7 tap7 tap7_n vdd vss horvek_line_tapload
Xd9 tap9 tap9_n vdd vss horvek_line_tapload

Cw0 ref_line vss {cwire}
Cw1 vbn vss {cwire}
Cw2 vbp vss {cwire}
Cw3 tap0 vss {cwire}
Cw4 tap1 vss {cwire}
Cw5 tap2 vss {cwire}
Cw6 tap3 vss {cwire}
Cw7 tap4 vss {cwire}
Cw8 tap5 vss {cwire}
Cw9 tap6 vss {cwire}
Cw10 tap7 vss {cwire}
Cw11 tap8 vss {cwire}
Cw12 tap9 vss {cwire}
Cw13 tap1_n vss {cwire}
Cw14 tap4_n vss {cwire}
Cw15 tap6_n vss {cwire}
Cw16 tap7_n vss {cwire}
Cw17 tap9_n vss {cwire}
Cw18 q0 vss {cwire}
Cw19 q1 vss {cwire}
Cw20 q2 vss {cwire}
Cw21 q3 vss {cwire}
Cw22 q4 vss {cwire}
Cw23 q5 vss {cwire}
Cw24 q6 vss {cwire}
Cw25 q7 vss {cwire}
Cw26 q8 vss {cwire}

* Every latch sits beside its own edge detector, so each reset wire runs four stages along the
* line: about 8 um at 0.2 fF/um, ten local wires, an estimate.
Cr0 reset0 vss {10*cwire}
Cr1 reset1 vss {10*cwire}
Cr2 reset2 vss {10*cwire}
Cr3 reset3 vss {10*cwire}
Cr4 reset4 vss {10*cwire}
Cr5 reset5 vss {10*cwire}
Cr6 reset6 vss {10*cwire}
Cr7 reset7 vss {10*cwire}
Cr8 reset8 vss {10*cwire}
* Spare drivers' wires, four local wires each. A spare's load reaches its pulse only through the
* driver's gate-drain charge, so buf0 and phase4 move by under 0.1 ps against the other phases
* at tt, while ten wires, as on a reset wire, would cost 16 uW more with the wire load doubled.
Cs0a spare0a vss {4*cwire}
Cs0b spare0b vss {4*cwire}
Cs1 spare1 vss {4*cwire}
Cs2 spare2 vss {4*cwire}
Cs3 spare3 vss {4*cwire}
Cs5 spare5 vss {4*cwire}
Cs6 spare6 vss {4*cwire}
Cs7 spare7 vss {4*cwire}
Cs8 spare8 vss {4*cwire}
.ends horvek_line

* the first inverter of a phase buffer, as a load
.subckt horvek_line_tapload in out vdd vss
* same fins as the phase buffer's input
Np1 out in vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* 6 fins, as the phase buffer's input nmos
Nn1 out in vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
.ends horvek_line_tapload

* Sense copy for one flop input. The first inverter is the phase buffer's, and a change to that
* pair must come here too. The second inverter is small, and gate loads take the place of the
* rest of the phase buffer's 18-fin pair, so the tap and the edge detector see the same load.
.subckt horvek_line_sense in out mid vdd vss
* as the phase buffer's input
Np1 mid in vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* 6 fins, as the phase buffer's input nmos
Nn1 mid in vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* two fins, as the sampler's input devices
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* two fins
Nn2 out mid vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* gate load, source and drain on vdd: 16 fins, with Np2 the phase buffer's 18
Ncp vdd mid vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
* gate load on vss: 16 fins, with Nn2 the phase buffer's 18
Ncn vss mid vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Cw1 mid vss {cwire}
.ends horvek_line_sense
