* A transistor without its fin count
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt l=20n
.ends inv
Xa in out vdd 0 inv
