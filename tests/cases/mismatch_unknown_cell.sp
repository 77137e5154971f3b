* An instance of a subcircuit that is not defined
Xa in out vdd 0 nosuchcell
