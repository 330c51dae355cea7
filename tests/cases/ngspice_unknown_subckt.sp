RC step with a missing subcircuit
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
x1 b 0 nosuch
.control
tran 10p 2n
quit
.endc
.end
