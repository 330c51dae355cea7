* ring_core, extracted by Magic
.subckt ring_core n1 n2 n3 n4 vdd vss
X0 n2 n1 vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.15u
Cw0 n1 vss 10f
Cw1 n2 vss 10f
Cw2 n3 vss 10f
Cw3 n4 vss 10f
Cw4 n1 n3 2.0e-15
Cw5 n2 n4 2.0e-15
.ends
