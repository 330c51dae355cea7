* A small flat netlist in the form of Magic's extraction, written for the reduce tests, with a capacitor of five fields
.subckt cellx a b y vdd vss
X0 vss vss vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.41287n ps=2.82818m w=0.5u l=0.13u pre_layout=0
X1 y a vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.6p ps=4u w=2u l=0.13u pre_layout=0
X2 vss a y vss sg13_lv_nmos ad=0.8p pd=5u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X3 y b vss vss sg13_lv_nmos ad=0.3p pd=3u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X4 y a vdd vdd sg13_lv_pmos ad=0.4p pd=4u as=0.4p ps=4u w=3u l=0.13u pre_layout=0
X5 vdd vdd vdd vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=0.13u pre_layout=0
C0 y vss 1.5f
C1 a y 0.25fF x
.ends
