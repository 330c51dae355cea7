RC step
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 100f
.control
tran 10p 2n
meas tran vb find v(b) at=1n
quit
.endc
.end
