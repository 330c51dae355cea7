* n1 carries 1.2 fF more than the others
.subckt ring_core n1 n2 n3 n4 vdd vss
Cw0 n1 vss 11.2f
Cw1 n2 vss 10f
Cw2 n3 vss 10f
Cw3 n4 vss 10f
Cw4 n1 n3 2.0e-15
Cw5 n2 n4 2.0e-15
.ends
