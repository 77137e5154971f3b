* horvek_sampler sense flop and retiming flop, one bit

* true single-phase clock flop, rising edge, output inverted (qn is not d)
.subckt horvek_sampler_tspc d clk qn vdd vss

* input stage, follows d while clk is low
* two fins throughout, for a short aperture at 2.4 GHz
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* clocked pmos
Np2 a clk x1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* data nmos
Nn1 a d vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Ccw_x1 x1 vss {cwire}
Ccw_a a vss {cwire}

* precharged stage, evaluates while clk is high
* precharge
Np3 b clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* evaluate
Nn2 b a y vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* clocked foot
Nn3 y clk vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Ccw_b b vss {cwire}
Ccw_y y vss {cwire}

* output stage, driven while clk is high
* pull-up
Np4 qn b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* clocked nmos
Nn4 qn clk z vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* pull-down
Nn5 z b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Ccw_z z vss {cwire}
.ends horvek_sampler_tspc

.subckt horvek_sampler d clk clk_logic q vdd vss

* sense flop on buf0s
Xsense d clk sense_n vdd vss horvek_sampler_tspc
Ccw_sense_n sense_n vss {cwire}

* sense buffer, so the retiming flop reads a driven node
* one fin, a single flop input
Nps sense sense_n vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* one fin
Nns sense sense_n vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccw_sense sense vss {cwire}

* retiming flop on clk_logic
Xretime sense clk_logic retime_n vdd vss horvek_sampler_tspc
Ccw_retime_n retime_n vss {cwire}

* output driver
* two fins for the logic input and its wire
Npq q retime_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* two fins
Nnq q retime_n vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n

* The retiming output node floats for the low half of clk_logic. Leakage moves it
* by under 15 mV in 2 ns even at ff and 105 C, but a feedback inverter from q
* still holds it, so q is static and a marginal sense bit (s8 at lock) settles to
* a rail. One-fin rvt stacks of two are weak enough for the flop to overdrive.
* keeper pull-up, two gates in series
Npk1 retime_n q keep_p vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Npk2 keep_p q vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* keeper pull-down, two gates in series
Nnk1 retime_n q keep_n vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Nnk2 keep_n q vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccw_keep_p keep_p vss {cwire}
Ccw_keep_n keep_n vss {cwire}
.ends horvek_sampler
