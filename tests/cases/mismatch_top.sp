* Top level for the flattening tests
.include mismatch_cells.sp
.param cwire=0.15f
vdd vdd 0 0.7
Xa in1 out1 vdd 0 pair
Xb in2 out2 vdd 0 pair
Cl out1 0 1f
