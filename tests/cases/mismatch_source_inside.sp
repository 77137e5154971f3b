* A controlled source inside a subcircuit, which the flattening does not map
.subckt amp in out vss
Egain out vss in vss 10
.ends amp
Xa in out 0 amp
