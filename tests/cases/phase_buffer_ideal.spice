* Ideal inverting stand-in for the phase buffer: 100 ps to rising outputs, 250 ps to falling outputs.
.subckt phase_buffer in out vdd vss
ein a vss in vss 2
rsource a b 1
tshort b vss c vss z0=1 td=100p
rshort c vss 1
elong d vss in vss 2
rlong d e 1
tlong e vss f vss z0=1 td=250p
rterm f vss 1
bout out vss v=v(vdd)-min(v(c), v(f))
.ends phase_buffer
