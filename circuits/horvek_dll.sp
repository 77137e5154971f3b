* horvek_dll the analog macro: line, detector, pump, sense and logic clock
.include horvek_dummies.sp
.subckt horvek_dll ref phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 clk_logic
+ band0 band1 band2 band3 preset level0 level1 arm s2 s3 s5 s8 early late range_lo range_hi vdd vss

* reference current
Xbmr nbias vdd vss horvek_bmr

* delay line with its bias, duty stage and buffers
Xline ref vctrl nbias band0 band1 band2 band3 buf0 buf0s phase1 phase2 phase3 phase4
+ phase5 phase6 phase7 phase8 sense2 sense3 sense5 sense8 vdd vss horvek_line

* loop: armed detector, pump, filter, ladder and preset
Xpfd buf0 phase8 arm up dn vdd vss horvek_pfd
Xpump up dn nbias preset level0 level1 vctrl ref_lo ref_hi vdd vss horvek_pump

* range comparators: range_lo when vctrl is under 0.4 vdd, range_hi over 0.6 vdd
Xcomp_lo ref_lo vctrl clk_logic range_lo vdd vss horvek_comp
Xcomp_hi vctrl ref_hi clk_logic range_hi vdd vss horvek_comp

* logic clock on the falling edge of buf0s
Xdiv buf0s clk_logic vdd vss horvek_div4

* coarse sense bits on buf0s; s2 reads 1 for a line of 2 T to 4 T, which marks a harmonic lock
Xs2 sense2 buf0s clk_logic s2 vdd vss horvek_sampler
Xs3 sense3 buf0s clk_logic s3 vdd vss horvek_sampler
Xs5 sense5 buf0s clk_logic s5 vdd vss horvek_sampler
Xs8 sense8 buf0s clk_logic s8 vdd vss horvek_sampler

* lock window pair: early samples tap 8 delayed by w, late samples tap 8 at buf0s delayed by w
Xwin_early sense8 sense8_w vdd vss horvek_window
Xearly sense8_w buf0s clk_logic early vdd vss horvek_sampler
Xwin_late buf0s buf0s_w vdd vss horvek_window
Xlate sense8 buf0s_w clk_logic late_n vdd vss horvek_sampler
* late is 1 when tap 8 had not risen by buf0s plus w
Nplate late late_n vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* minimum, drives one logic input
Nnlate late late_n vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* Output loads. buf0 and every phase carry a 20 fF receiver and one detector input, real on
* buf0 and phase8 and a copy of it on phases 1 to 7. The receivers of phases 1 to 8 are outside.
Cload0 buf0 vss {20f*cap_scale}
Xdummy1 phase1 vdd vss horvek_pfd_load
Xdummy2 phase2 vdd vss horvek_pfd_load
Xdummy3 phase3 vdd vss horvek_pfd_load
Xdummy4 phase4 vdd vss horvek_pfd_load
Xdummy5 phase5 vdd vss horvek_pfd_load
Xdummy6 phase6 vdd vss horvek_pfd_load
Xdummy7 phase7 vdd vss horvek_pfd_load

* buf0s matched to sense8
Xtrim0s buf0s vss horvek_buf0s_trim

Cw1 nbias vss {cwire}
Cw2 vctrl vss {cwire}
Cw3 buf0 vss {cwire}
Cw4 buf0s vss {cwire}
Cw5 up vss {cwire}
Cw6 dn vss {cwire}
Cw7 ref_lo vss {cwire}
Cw8 ref_hi vss {cwire}
Cw9 sense8_w vss {cwire}
Cw10 buf0s_w vss {cwire}
Cw11 late_n vss {cwire}
Cw12 sense2 vss {cwire}
Cw13 sense3 vss {cwire}
Cw14 sense5 vss {cwire}
Cw15 sense8 vss {cwire}
.ends horvek_dll

* Trim load on buf0s. buf0s drives the clock pins of five sense flops, the late window and the
* divider, and sense8 drives two flop inputs and the early window, with an edge detector on its
* first inverter. The window is centred on the detector's lock point when sense8 trails buf0s by
* what phase8 trails buf0. Without the trim sense8 trailed by 0.35 to 0.46 ps more at tt, ss and ff.
* Benches that stand in for the macro's buf0s use this subcircuit too.
.subckt horvek_buf0s_trim clk vss
* 0.5 fF, scaled as the receivers are: within 0.3 ps at tt, ss and ff (open-loop probe at 2.0 GHz)
Ctrim clk vss {0.5f*cap_scale}
.ends horvek_buf0s_trim
