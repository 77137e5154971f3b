* A transistor that already carries a threshold shift
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01
.ends inv
Xa in out vdd 0 inv
