* horvek_inbuf reference input buffer, two inverters into stage 0
.subckt horvek_inbuf ref ref_line vdd vss
* Small first inverter keeps the load on the clock input low. Its mismatch moves the falling
* edge against the rising one, and the duty stage builds every phase from rising tap edges, so
* it moves no phase's duty cycle.
Np1 mid ref vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* 3 fins, same as its pmos
Nn1 mid ref vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* second inverter drives stage 0's 18-fin switch gates (36 fins of gate) with a sharp edge
Np2 ref_line mid vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* 6 fins, same as its pmos
Nn2 ref_line mid vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
Cw1 mid vss {cwire}
.ends horvek_inbuf
