* horvek_stage delay stage: two current-starved inverters with switched band loads
.subckt horvek_stage in out band0 band1 band2 band3 vbn vbp vdd vss
* first inverter
* starving pair, 4 fins mirror vbn and vbp at 1:1
Nps1 pa vbp vdd vdd pmos_lvt l=20n nfin=4
* 3-fin switches so the starving devices, not the switches, set the edge
Npi1 mid in pa vdd pmos_lvt l=20n nfin=3
* 3 fins, as the pmos switch
Nni1 mid in na vss nmos_lvt l=20n nfin=3
* 4 fins, 1:1 with the bias diode
Nns1 na vbn vss vss nmos_lvt l=20n nfin=4
Xload1 mid band0 band1 band2 band3 vss horvek_stage_load

* second inverter, a copy of the first, so each tap edge sees one nmos- and one pmos-starved transition
* starving pmos, 4 fins as in the first inverter
Nps2 pb vbp vdd vdd pmos_lvt l=20n nfin=4
* 3 fins, as in the first inverter
Npi2 out mid pb vdd pmos_lvt l=20n nfin=3
* 3 fins
Nni2 out mid nb vss nmos_lvt l=20n nfin=3
* 4 fins, 1:1 with the bias diode
Nns2 nb vbn vss vss nmos_lvt l=20n nfin=4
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
Nsw0 node band0 c0 vss nmos_lvt l=20n nfin=1
* bit 1: two units
Nsw1 node band1 c1 vss nmos_lvt l=20n nfin=1
Ccap1 c1 vss {0.2f*cap_scale}
* bit 2: four units, wider switch keeps the rc short
Nsw2 node band2 c2 vss nmos_lvt l=20n nfin=2
Ccap2 c2 vss {0.6f*cap_scale}
* bit 3: eight units
Nsw3 node band3 c3 vss nmos_lvt l=20n nfin=4
Ccap3 c3 vss {1.4f*cap_scale}
Cw0 c0 vss {cwire}
Cw1 c1 vss {cwire}
Cw2 c2 vss {cwire}
Cw3 c3 vss {cwire}
.ends horvek_stage_load
