Edequa quadrature: phase spacing of the four buffered phases at the searched trim code
.include $ROOT/cells/edequa.spice
.include $ROOT/benches/ring_bench.inc
.param release=1n guard_steps=0

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
op
let tmp = v(vdd)
set vddv = "$&tmp"
destroy all
.endc
.include $ROOT/benches/trim_search.inc

* PHASES
* From the running state 1100 the ring settles within a few cycles, so 11 ns are left out.
* Seven cycles follow, of which measure.phases uses the last five. Against reltol 1e-4 and a
* 5 ps step cap, reltol 2e-4 and 10 ps move the spacings by under 0.002 deg (doc/cpu.md).
.control
option reltol=2e-4
alter vp1 dc=$vddv
alter vp2 dc=$vddv
alter vp3 dc=0
alter vp4 dc=0
let tmp = 11n + 7/$freq
set tstop = "$&tmp"
save xdut.n1 xdut.n2 xdut.n3 xdut.n4 ph0 ph90 ph180 ph270 xdut.xcore.xs1_xp1 xdut.xcore.xs1_xn1
tran 10p $tstop
let n1 = v(xdut.n1)
let n2 = v(xdut.n2)
let n3 = v(xdut.n3)
let n4 = v(xdut.n4)
let ph0 = v(ph0)
let ph90 = v(ph90)
let ph180 = v(ph180)
let ph270 = v(ph270)
wrdata phases.dat ph0 ph90 ph180 ph270 n1 n2 n3 n4

* ENABLE DROP
* Peak drop across the enables of stage 1 while the ring runs; the other stages are the same cell.
* The core is simulated as extracted, and its flat netlist names these nets xs1_xp1 and xs1_xn1,
* so a run with --schematic needs xs1.xp1 and xs1.xn1 here instead.
* Both peaks go to info.txt, and measure.phases prints the larger.
let drop_p = $vddv - v(xdut.xcore.xs1_xp1)
let drop_n = v(xdut.xcore.xs1_xn1)
meas tran drop_p_max max drop_p from=11n to=$tstop
meas tran drop_n_max max drop_n from=11n to=$tstop
echo "vdd $vddv" > info.txt
echo "settle_ns 11" >> info.txt
echo "enable_drop_p_v $&drop_p_max" >> info.txt
echo "enable_drop_n_v $&drop_n_max" >> info.txt
.endc
.end
