* horvek_comp clocked comparator
.subckt horvek_comp inp inn clk out vdd vss

* clock inverter for the input switches
* one fin, it drives two switch gates
Npc clk_b clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* one fin
Nnc clk_b clk vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccw_clk_b clk_b vss {cwire}

* input track and hold
* The latch kicks its input gates by tens of millivolts as it fires. The switches
* open while clk is low, so the kick lands on two equal hold nodes as a common-mode
* step instead of on a high-impedance ladder tap on one side and vctrl on the other.
* switch, two fins settle a 48k source in the reset half
Nsnp inp clk hold_p vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* switch, pairs the nmos for charge injection
Nspp inp clk_b hold_p vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* switch, as inp
Nsnn inn clk hold_n vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* switch, as inp
Nspn inn clk_b hold_n vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* hold capacitors, 5 fF keeps the load on vctrl under 3% of the filter
Chold_p hold_p vss {5f*cap_scale}
Chold_n hold_n vss {5f*cap_scale}
Ccw_hold_p hold_p vss {cwire}
Ccw_hold_n hold_n vss {cwire}

* strongARM latch, pmos input, evaluates while clk is low
* tail switch, 16 fins, half the pair's so the pair's density stays as it was at 8 fins
Npt tail clk vdd vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=932n pdej=932n
Ccw_tail tail vss {cwire}
* input pair, slvt for headroom at 0.6 vdd and 0.665 V
* 32 fins for offset. The closing tap sits 0.04 vdd (26.6 mV at 0.665 V) above range_hi's tap, and
* with 8 fins the offset's sigma over 20 seeds was 9.7 mV at ss, so 4 sigma crossed it.
Npp left hold_p tail vdd pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
* input pair
Npn right hold_n tail vdd pmos_slvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1796n pdej=1796n
Ccw_left left vss {cwire}
Ccw_right right vss {cwire}
* cross-coupled pmos, eight fins, so the latch's own offset stays under the pair's
Npl on op left vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* cross-coupled pmos
Npr op on right vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* cross-coupled nmos, eight fins
Nnl on op vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* cross-coupled nmos
Nnr op on vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Ccw_on on vss {cwire}
Ccw_op op vss {cwire}
* reset, one fin each
Nrl left clk vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* reset
Nrr right clk vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* reset
Nron on clk vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* reset
Nrop op clk vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

* NOR set-reset latch, holds the decision through the reset half
* out changes 30 to 65 ps after clk falls, half a cycle before the logic's
* rising edge reads it, and stays put until the next fall.
* series pmos, two fins
Nps1 s1 on vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* series pmos
Nps2 decision qbar s1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* one fin
Nns1 decision on vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* one fin
Nns2 decision qbar vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* series pmos, two fins
Nps3 s2 op vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* series pmos
Nps4 qbar decision s2 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* one fin
Nns3 qbar op vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* one fin
Nns4 qbar decision vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccw_s1 s1 vss {cwire}
Ccw_s2 s2 vss {cwire}
Ccw_decision decision vss {cwire}
Ccw_qbar qbar vss {cwire}

* output driver, two fins for the logic input and its wire
Npo out qbar vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* output driver
Nno out qbar vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
.ends horvek_comp
