* horvek_stage delay stage: two current-starved inverters with switched band loads
.subckt horvek_stage in out band0 band1 band2 band3 vbn vbp vdd vss
* first inverter
* starving pair, 6 fins mirror vbn and vbp at 1:1
Nps1 pa vbp vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* 3-fin slvt switches. With lvt the switch took so much of the headroom that the starving
* devices left saturation, and the delay followed the supply (jitter over 12 ps at ss).
Npi1 mid in pa vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* 3 fins slvt, as the pmos switch
Nni1 mid in na vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* 6 fins, 1:1 with the bias diode
Nns1 na vbn vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
Xload1 mid band0 band1 band2 band3 vss horvek_stage_load

* second inverter, a copy of the first, so each tap edge sees one nmos- and one pmos-starved transition
* starving pmos, 6 fins as in the first inverter
Nps2 pb vbp vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
* 3 fins slvt, as in the first inverter
Npi2 out mid pb vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* 3 fins slvt
Nni2 out mid nb vss nmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=230n pdej=230n
* 6 fins, 1:1 with the bias diode
Nns2 nb vbn vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=392n pdej=392n
Xload2 out band0 band1 band2 band3 vss horvek_stage_load

Cw1 pa vss {cwire}
Cw2 na vss {cwire}
Cw3 mid vss {cwire}
Cw4 pb vss {cwire}
Cw5 nb vss {cwire}
.ends horvek_stage

* band loads of one node, binary weighted in units of about 0.2 fF
.subckt horvek_stage_load node band0 band1 band2 band3 vss
* fixed load; keeps the band 0 to 1 step near 1.1 so adjacent bands overlap
Cfix node vss {0.35f*cap_scale}
* bit 0: the switch and its own node are the unit
Nsw0 node band0 c0 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* bit 1: two units
Nsw1 node band1 c1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccap1 c1 vss {0.2f*cap_scale}
* bit 2: four units, wider switch keeps the rc short
Nsw2 node band2 c2 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Ccap2 c2 vss {0.6f*cap_scale}
* bit 3: eight units
Nsw3 node band3 c3 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Ccap3 c3 vss {1.4f*cap_scale}
Cw0 c0 vss {cwire}
Cw1 c1 vss {cwire}
Cw2 c2 vss {cwire}
Cw3 c3 vss {cwire}
.ends horvek_stage_load
