* horvek_window matched delay w for the lock window
.subckt horvek_window in out vdd vss

* Two inverter pairs give w of 17 to 20 ps at tt, 14 to 27 ps over the corners,
* the upper figure with a slow input edge (phase8 with its 20 fF). Rise and fall
* run through the same devices in turn and match within about a picosecond.
* first pair
* one fin, keeps the load on the phase buffer light
Np1 n1 in vdd vdd pmos_lvt l=20n nfin=1
* one fin
Nn1 n1 in vss vss nmos_lvt l=20n nfin=1
Ccw_n1 n1 vss {cwire}
* two fins, the rest of the chain is faster so ss stays well under 30 ps
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=2
* two fins
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=2
Ccw_n2 n2 vss {cwire}

* second pair
* two fins
Np3 n3 n2 vdd vdd pmos_lvt l=20n nfin=2
* two fins
Nn3 n3 n2 vss vss nmos_lvt l=20n nfin=2
Ccw_n3 n3 vss {cwire}
* two fins, drives one sampler input
Np4 out n3 vdd vdd pmos_lvt l=20n nfin=2
* two fins
Nn4 out n3 vss vss nmos_lvt l=20n nfin=2
.ends horvek_window
