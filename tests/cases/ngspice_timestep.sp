Ideal switch loop
v1 a 0 pulse(0 1 0 1f 1f 1n 2n)
s1 a b a 0 sw
c1 b 0 1f
.model sw sw vt=0.5 vh=0.4 ron=1e-6 roff=1e12
.control
option reltol=1e-12 abstol=1e-20 vntol=1e-15 chgtol=1e-25
tran 1f 2n 0 1f
quit
.endc
.end
