* horvek_window matched delay w for the lock window
.subckt horvek_window in out vdd vss

* Three inverter pairs give w of 38 to 41 ps at tt, 29.5 to 57 ps over the corners,
* the upper figure with a slow input edge (phase8 with its 20 fF). Rise and fall
* run through the same devices in turn and match within about a picosecond.
* first pair
* one fin, keeps the load on the phase buffer light
Np1 n1 in vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* one fin
Nn1 n1 in vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccw_n1 n1 vss {cwire}
* one fin, as the middle pair
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* one fin
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccw_n2 n2 vss {cwire}

* middle pair, one fin each, so w less the sampler's offset stays over 20 ps at ff
* first of the middle pair
Np5 n2a n2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* one fin
Nn5 n2a n2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccw_n2a n2a vss {cwire}
* second of the middle pair
Np6 n2b n2a vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
* one fin
Nn6 n2b n2a vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=122n pdej=122n
Ccw_n2b n2b vss {cwire}

* last pair
* two fins
Np3 n3 n2b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* two fins
Nn3 n3 n2b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Ccw_n3 n3 vss {cwire}
* two fins, drives one sampler input
Np4 out n3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* two fins
Nn4 out n3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
.ends horvek_window
