* horvek_div4 TSPC divide-by-4

* true single-phase clock flop, rising edge, output inverted (qn is not d)
.subckt horvek_div4_tspc d clk qn vdd vss

* input stage, follows d while clk is low
* two fins through the flop for 2.4 GHz at ss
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
.ends horvek_div4_tspc

.subckt horvek_div4 clk clk_logic vdd vss

* The counter runs on the falling edge of clk (buf0s), so clk_logic rises half a
* reference period after the sense flops have taken their bits.
* clock inverter, three fins for the eight clocked gates
Npc clk_n clk vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* three fins
Nnc clk_n clk vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
Ccw_clk_n clk_n vss {cwire}

* two-bit Johnson counter, every one of its four states is in the count, so it
* needs no reset and starts from any power-up state
Xfirst second_n clk_n first_n vdd vss horvek_div4_tspc
Xsecond first clk_n second_n vdd vss horvek_div4_tspc
Ccw_first_n first_n vss {cwire}
Ccw_second_n second_n vss {cwire}

* twist inverter
* one fin, a single flop input
Npf first first_n vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* one fin
Nnf first first_n vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccw_first first vss {cwire}

* output buffer
* one fin, keeps the load on the counter node small
Npb drive second_n vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* one fin
Nnb drive second_n vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccw_drive drive vss {cwire}
* four fins for five samplers, two comparators and the logic clock root
Npo clk_logic drive vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* four fins
Nno clk_logic drive vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
.ends horvek_div4
