* horvek_stage delay stage: two current-starved inverters with switched band loads
.subckt horvek_stage in out band0 band1 band2 band3 vbn vbp vdd vss
* first inverter
* Starving pmos, two 48-fin lvt devices in series, the stack of the vbp diode at 1:1. A third
* device would leave the stack in triode at ss and halve each band's span there. The stage has
* three times the width and current of 16- and 12-fin stacks, which takes the delay sigma down
* by the square root of 3. Its band loads grew 3.75 times, because the tap loads do not grow.
Nps1a pa1 vbp vdd vdd pmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n
* second device of the pmos stack
Nps1b pa vbp pa1 vdd pmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n
* 18-fin slvt switches, so the switch takes little of the stacks' headroom and its threshold
* moves the edge less
Npi1 mid in pa vdd pmos_slvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1040n pdej=1040n
* 18 fins slvt, as the pmos switch
Nni1 mid in na vss nmos_slvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1040n pdej=1040n
* starving nmos, two 36-fin lvt devices in series, the stack of the vbn diode at 1:1
Nns1a na vbn na1 vss nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2012n pdej=2012n
* second device of the nmos stack
Nns1b na1 vbn vss vss nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2012n pdej=2012n
Xload1 mid band0 band1 band2 band3 vss horvek_stage_load

* second inverter, a copy of the first, so each tap edge sees one nmos- and one pmos-starved transition
* pmos stack as in the first inverter
Nps2a pb1 vbp vdd vdd pmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n
* second device of the pmos stack
Nps2b pb vbp pb1 vdd pmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=2660n pdej=2660n
* 18 fins slvt, as in the first inverter
Npi2 out mid pb vdd pmos_slvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1040n pdej=1040n
* 18 fins slvt
Nni2 out mid nb vss nmos_slvt l=20n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1040n pdej=1040n
* nmos stack as in the first inverter
Nns2a nb vbn nb1 vss nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2012n pdej=2012n
* second device of the nmos stack
Nns2b nb1 vbn vss vss nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2012n pdej=2012n
Xload2 out band0 band1 band2 band3 vss horvek_stage_load

Cw1 pa vss {cwire}
Cw2 na vss {cwire}
Cw3 mid vss {cwire}
Cw4 pb vss {cwire}
Cw5 nb vss {cwire}
Cw6 pa1 vss {cwire}
Cw7 na1 vss {cwire}
Cw8 pb1 vss {cwire}
Cw9 nb1 vss {cwire}
.ends horvek_stage

* Band loads of one node, binary weighted in units of 0.825 fF. Bits 1 to 3 also carry the
* nominal wire (0.15 fF) of each lower bit's switch node, so the steps are even at that load.
.subckt horvek_stage_load node band0 band1 band2 band3 vss
* fixed load, sets the band 0 to 1 step against the span of a band
Cfix node vss {2.25f*cap_scale}
* bit 0: one unit, an explicit capacitor, so the switch node and its wire are not the whole step
Nsw0 node band0 c0 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Ccap0 c0 vss {0.83f*cap_scale}
* bit 1: two units and one wire
Nsw1 node band1 c1 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Ccap1 c1 vss {1.8f*cap_scale}
* bit 2: four units and three wires, wider switch keeps the rc short
Nsw2 node band2 c2 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Ccap2 c2 vss {3.75f*cap_scale}
* bit 3: eight units, seven wires and 2.35 fF more. The extra lengthens bands 8 to 15 for the fast
* mismatch seeds at ff, 105 C, 0.665 V and at ss with fast passives. It stops here because the band 7
* to 8 overlap at ss with fast passives falls to about a quarter of band 7's span.
Nsw3 node band3 c3 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
Ccap3 c3 vss {10f*cap_scale}
Cw0 c0 vss {cwire}
Cw1 c1 vss {cwire}
Cw2 c2 vss {cwire}
Cw3 c3 vss {cwire}
.ends horvek_stage_load
