* horvek_bmr beta-multiplier current reference with start-up
.subckt horvek_bmr nbias vdd vss
* core pair, 4:1 fins sets the multiplier
Nn1 nbias nbias vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* 8 fins, four times Nn1
Nn2 pg nbias src vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=500n pdej=500n
* 7.5k gives 10 uA at tt
R1 src vss {7.5k*res_scale}
* pmos mirror, equal fins
Np1 nbias pg vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* 4 fins, equal to Np1
Np2 pg pg vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n

* start-up: weak pull-up on st, which pulls pg low until nbias rises
* three long rvt devices in series keep the pull-up near 1 uA
Nps1 st vss sp1 vdd pmos_rvt l=80n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* second of the three series pull-ups
Nps2 sp1 vss sp2 vdd pmos_rvt l=80n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* third of the three series pull-ups
Nps3 sp2 vss vdd vdd pmos_rvt l=80n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* st released once nbias is up, strong enough to hold st near vss
Nns1 st nbias vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* kick device, off in normal operation
Nns2 pg st vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n

Cw1 pg vss {cwire}
Cw2 src vss {cwire}
Cw3 st vss {cwire}
Cw4 sp1 vss {cwire}
Cw5 sp2 vss {cwire}
.ends horvek_bmr
