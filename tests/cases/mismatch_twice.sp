* One subcircuit defined twice
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
.ends inv
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=3
.ends inv
