* An instance with one node too few
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
.ends inv
Xa in out 0 inv
