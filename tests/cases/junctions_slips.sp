* device lines with junction slips, for the junction rule test
.subckt slips a b vdd vss
* right, 4 fins
Nright a b vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* right, continued on a second line
Ncontinued a b vdd vdd pmos_lvt l=20n nfin=2
+ asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* drain perimeter left out
Nno_pdej a b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n
* areas of 4 fins on a 2-fin device
Nwide a b vss vss nmos_lvt l=20n nfin=2 asej=3.672e-15 adej=1.836e-15 psej=176n pdej=176n
* perimeter of 2 fins on a 4-fin device
Nshort a b vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=176n pdej=284n
* fin count from a parameter
Nparam a b vss vss nmos_lvt l=20n nfin={fins} asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* no fin count
Nbare a b vss vss nmos_lvt l=20n
.ends slips
