* horvek_bmr beta-multiplier current reference with start-up
.subckt horvek_bmr nbias vdd vss
* core diode
* Eight 20 nm gates in series stand in for the long gate, so every mirror of nbias is a stack
* of eight as well and the fin ratios set the copies. 128 fins keep the diode's offset near
* 0.5 mV over the stack, and a 32-fin copy such as the pump's reference carries a quarter.
Nn1_1 nbias nbias n1_1 vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n
Nn1_2 n1_1 nbias n1_2 vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n
Nn1_3 n1_2 nbias n1_3 vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n
Nn1_4 n1_3 nbias n1_4 vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n
Nn1_5 n1_4 nbias n1_5 vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n
Nn1_6 n1_5 nbias n1_6 vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n
Nn1_7 n1_6 nbias n1_7 vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n
Nn1_8 n1_7 nbias vss vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n

* degenerated side, 512 fins for the 1:4 ratio
* The six gates at the source are slvt. Their lower threshold adds about 30 mV to the resistor's
* drop that does not grow with temperature, which brings the current's temperature and resistor
* dependence back to that of the 800 nm pair the line was tuned on. An all-lvt stack set to the
* same current at tt gave the stages 6% more at ff, 105 C and 0.665 V and 13% more at ss with
* fast passives.
Nn2_1 pg nbias n2_1 vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=27716n pdej=27716n
Nn2_2 n2_1 nbias n2_2 vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=27716n pdej=27716n
Nn2_3 n2_2 nbias n2_3 vss nmos_slvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=27716n pdej=27716n
Nn2_4 n2_3 nbias n2_4 vss nmos_slvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=27716n pdej=27716n
Nn2_5 n2_4 nbias n2_5 vss nmos_slvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=27716n pdej=27716n
Nn2_6 n2_5 nbias n2_6 vss nmos_slvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=27716n pdej=27716n
Nn2_7 n2_6 nbias n2_7 vss nmos_slvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=27716n pdej=27716n
Nn2_8 n2_7 nbias src vss nmos_slvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=27716n pdej=27716n

* 2.1k sets 41.6 uA at tt, so a 32-fin copy carries 10.8 uA as before
R1 src vss {2.1k*res_scale}

* pmos mirror, equal stacks of eight with 256 fins
* Its ratio error moves the current about as much as the diode's offset.
Np1_1 nbias pg p1_1 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np1_2 p1_1 pg p1_2 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np1_3 p1_2 pg p1_3 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np1_4 p1_3 pg p1_4 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np1_5 p1_4 pg p1_5 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np1_6 p1_5 pg p1_6 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np1_7 p1_6 pg p1_7 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np1_8 p1_7 pg vdd vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
* diode side, equal to Np1
Np2_1 pg pg p2_1 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np2_2 p2_1 pg p2_2 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np2_3 p2_2 pg p2_3 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np2_4 p2_3 pg p2_4 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np2_5 p2_4 pg p2_5 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np2_6 p2_5 pg p2_6 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np2_7 p2_6 pg p2_7 vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
Np2_8 p2_7 pg vdd vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n

* start-up
* weak pull-up on st, which pulls pg low until nbias rises
* Eight 2-fin rvt gates in series. With 1-fin gates one mismatch seed's operating point solved
* to a non-physical state of this stack (megaamperes from vdd), and 2 fins solve on every seed.
Nps1 st vss sp1 vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nps2 sp1 vss sp2 vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nps3 sp2 vss sp3 vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nps4 sp3 vss sp4 vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nps5 sp4 vss sp5 vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nps6 sp5 vss sp6 vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nps7 sp6 vss sp7 vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nps8 sp7 vss vdd vdd pmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* st released once nbias is up, 8 fins against the doubled pull-up hold st within 50 mV of vss
Nns1 st nbias vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* kick device, off in normal operation
Nns2 pg st vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

Cw1 pg vss {cwire}
Cw2 src vss {cwire}
Cw3 st vss {cwire}
Cw4 n1_1 vss {cwire}
Cw5 n1_2 vss {cwire}
Cw6 n1_3 vss {cwire}
Cw7 n1_4 vss {cwire}
Cw8 n1_5 vss {cwire}
Cw9 n1_6 vss {cwire}
Cw10 n1_7 vss {cwire}
Cw11 n2_1 vss {cwire}
Cw12 n2_2 vss {cwire}
Cw13 n2_3 vss {cwire}
Cw14 n2_4 vss {cwire}
Cw15 n2_5 vss {cwire}
Cw16 n2_6 vss {cwire}
Cw17 n2_7 vss {cwire}
Cw18 p1_1 vss {cwire}
Cw19 p1_2 vss {cwire}
Cw20 p1_3 vss {cwire}
Cw21 p1_4 vss {cwire}
Cw22 p1_5 vss {cwire}
Cw23 p1_6 vss {cwire}
Cw24 p1_7 vss {cwire}
Cw25 p2_1 vss {cwire}
Cw26 p2_2 vss {cwire}
Cw27 p2_3 vss {cwire}
Cw28 p2_4 vss {cwire}
Cw29 p2_5 vss {cwire}
Cw30 p2_6 vss {cwire}
Cw31 p2_7 vss {cwire}
Cw32 sp1 vss {cwire}
Cw33 sp2 vss {cwire}
Cw34 sp3 vss {cwire}
Cw35 sp4 vss {cwire}
Cw36 sp5 vss {cwire}
Cw37 sp6 vss {cwire}
Cw38 sp7 vss {cwire}
.ends horvek_bmr
