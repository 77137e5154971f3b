* horvek_bmr beta-multiplier current reference with start-up
.subckt horvek_bmr nbias vdd vss
* Core pair at 800 nm and 1:4 fins. A 1 mV offset on the diode moves the current by about 3%,
* so the pair gets 128 and 512 fins and the long gate keeps the 74 mV drop at 42 uA. The
* current's sigma from threshold mismatch is then about 6%, against 47% for a 2-fin pair.
Nn1 nbias nbias vss vss nmos_lvt l=800n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6980n pdej=6980n
* 512 fins, four times Nn1
Nn2 pg nbias src vss nmos_lvt l=800n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=27716n pdej=27716n
* 1.78k gives 42 uA at tt, four times the old 2-fin reference, so mirrors at 3/4 of Nn1 keep their currents
R1 src vss {1.78k*res_scale}
* pmos mirror, equal fins, 256 at 800 nm: its ratio error moves the current about as much as the pair's offset
Np1 nbias pg vdd vdd pmos_lvt l=800n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
* 256 fins, equal to Np1
Np2 pg pg vdd vdd pmos_lvt l=800n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=13892n pdej=13892n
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
