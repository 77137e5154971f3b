* horvek_line input buffer, bias, ten stages and the phase buffers
* Stage 0 is the input dummy and stage 9 loads tap 8. Tap 0 drives buf0 and buf0s, so every
* other tap carries the input of a second buffer to keep the tap loads equal.
.subckt horvek_line ref vctrl nbias band0 band1 band2 band3 buf0 buf0s phase1 phase2 phase3 phase4
+ phase5 phase6 phase7 phase8 vdd vss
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

Xb0 tap0 buf0 vdd vss horvek_phasebuf
Xb0s tap0 buf0s vdd vss horvek_phasebuf
Xb1 tap1 phase1 vdd vss horvek_phasebuf
Xb2 tap2 phase2 vdd vss horvek_phasebuf
Xb3 tap3 phase3 vdd vss horvek_phasebuf
Xb4 tap4 phase4 vdd vss horvek_phasebuf
Xb5 tap5 phase5 vdd vss horvek_phasebuf
Xb6 tap6 phase6 vdd vss horvek_phasebuf
Xb7 tap7 phase7 vdd vss horvek_phasebuf
Xb8 tap8 phase8 vdd vss horvek_phasebuf

* buffer-input copies on taps 1 to 8, matching tap 0
Xd1 tap1 spare1 vdd vss horvek_line_tapload
Xd2 tap2 spare2 vdd vss horvek_line_tapload
Xd3 tap3 spare3 vdd vss horvek_line_tapload
Xd4 tap4 spare4 vdd vss horvek_line_tapload
Xd5 tap5 spare5 vdd vss horvek_line_tapload
Xd6 tap6 spare6 vdd vss horvek_line_tapload
Xd7 tap7 spare7 vdd vss horvek_line_tapload
Xd8 tap8 spare8 vdd vss horvek_line_tapload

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
Cw13 spare1 vss {cwire}
Cw14 spare2 vss {cwire}
Cw15 spare3 vss {cwire}
Cw16 spare4 vss {cwire}
Cw17 spare5 vss {cwire}
Cw18 spare6 vss {cwire}
Cw19 spare7 vss {cwire}
Cw20 spare8 vss {cwire}
.ends horvek_line

* the first inverter of a phase buffer, as a load
.subckt horvek_line_tapload in out vdd vss
* same fins as the phase buffer's input
Np1 out in vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* 6 fins, as the phase buffer's input nmos
Nn1 out in vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
.ends horvek_line_tapload
