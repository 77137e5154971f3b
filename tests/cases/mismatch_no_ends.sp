* A subcircuit that is never closed
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
