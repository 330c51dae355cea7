.subckt ring_core n1 n2 n3 n4 vdd vss
Cw0 n1 vss 10f
Cw1 n2 vss ten
Cw2 n3 vss 10f
Cw3 n4 vss 10f
.ends
