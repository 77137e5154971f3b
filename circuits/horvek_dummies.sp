* horvek_dummies detector loads for the phases that drive no sampler or window

* Dummy detector load: the sense flop's input stage with its clocked pmos held on, as it is
* while buf0s is low. A phase then sees the d pin of a sampler, and buf0s and clk_logic carry
* no clock pins for it.
.subckt horvek_sampler_load d vdd vss
* as the sense flop's data pmos
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* as the clocked pmos, gate on vss
Np2 a vss x1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* as the data nmos
Nn1 a d vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* gate of the evaluate nmos that node a drives
Nga vss a vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Ccw_x1 x1 vss {cwire}
Ccw_a a vss {cwire}
.ends horvek_sampler_load

* Dummy window input: the window's first two inverters, the second driving only its wire
.subckt horvek_window_load in vdd vss
* as the window's first pmos
Np1 n1 in vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* as its nmos
Nn1 n1 in vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccw_n1 n1 vss {cwire}
* as the second pmos
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* as its nmos
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccw_n2 n2 vss {cwire}
.ends horvek_window_load

* Dummy detector input: the clock devices of the two flops that the detector's ref or fb input
* drives, each pair as an inverter so its drains swing as the flops' do
.subckt horvek_pfd_load in vdd vss
* the two masters' clock pmos
Np1 n1 in vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* the two masters' clock nmos
Nn1 n1 in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* the two slaves' clock pmos
Np2 n2 in vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* the two slaves' 3-fin clock nmos
Nn2 n2 in vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
Ccw_n1 n1 vss {cwire}
Ccw_n2 n2 vss {cwire}
.ends horvek_pfd_load
