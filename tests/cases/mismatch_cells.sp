* Two-level netlist for the flattening tests: a pair of inverters, one instanced twice
.subckt inv in out vdd vss params: fins=2
Np out in vdd vdd pmos_lvt l=20n nfin=fins asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nn out in vss vss nmos_lvt l=20n nfin={fins} asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
.ends inv

.subckt pair a y vdd vss
X1 a mid vdd vss inv fins=4
X2 mid y vdd vss inv
+ fins=1
Cw mid vss {cwire} $ wire of the middle node
.ends pair
