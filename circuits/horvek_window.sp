* horvek_window matched delay w for the lock window
.subckt horvek_window in out vdd vss

* Two inverter pairs give w of about 21 ps at tt. Both edges see the same
* devices in turn, so rise and fall delays match within a picosecond.
* first pair, one fin, light load on the phase buffer
Np1 n1 in vdd vdd pmos_lvt l=20n nfin=1
* one fin
Nn1 n1 in vss vss nmos_lvt l=20n nfin=1
Ccw_n1 n1 vss {cwire}
* one fin
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=1
* one fin
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=1
Ccw_n2 n2 vss {cwire}

* second pair, the last inverter drives a sampler input at two fins
* one fin
Np3 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
* one fin
Nn3 n3 n2 vss vss nmos_lvt l=20n nfin=1
Ccw_n3 n3 vss {cwire}
* two fins
Np4 out n3 vdd vdd pmos_lvt l=20n nfin=2
* two fins
Nn4 out n3 vss vss nmos_lvt l=20n nfin=2
.ends horvek_window
