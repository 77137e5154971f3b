* device lines with gate lengths, for the gate length test
.subckt lengths a b vdd vss
* long gate, 40 nm
Nlong a b vss vss nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* long gate in microns, on a second line
Nmicron a b vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
+ l=0.8u
* the cards' fitted length, which the rules do not draw
Nfitted a b vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* no length
Nbare a b vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* length from a parameter
Nparam a b vss vss nmos_lvt l={lgate} nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* right, 20 nm
Nright a b vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
* right, 20 nm in microns
Nmicron_right a b vdd vdd pmos_lvt L=0.02u nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
.ends lengths
