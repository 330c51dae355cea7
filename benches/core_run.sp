Edequa core run: the drawn ring core at the top trim code, frequency and ring-node swing
.include $ROOT/cells/edequa.spice
.include $ROOT/cells/bias_dac.spice
.include $ROOT/cells/phase_buffer.spice
.include $ROOT/benches/ring_bench.inc
.param release=1n guard_steps=0 code=15

* From the running state 1100 the ring settles within a few cycles; cycles 3 to 6 of n1 are timed
* and the swing of every ring node is read over the same span.
.control
set num_threads=1
option method=gear reltol=1e-4
op
let tmp = v(vdd)
set vddv = "$&tmp"
let tmp = $vddv/2
set vhalf = "$&tmp"
destroy all
alter vp1 dc=$vddv
alter vp2 dc=$vddv
alter vp3 dc=0
alter vp4 dc=0
save xdut.n1 xdut.n2 xdut.n3 xdut.n4
tran 10p 20n
meas tran tsa when v(xdut.n1)=$vhalf rise=3
meas tran tsb when v(xdut.n1)=$vhalf rise=6
let freq_mhz = 3/(tsb - tsa)/1e6
print freq_mhz
let swing = 100
foreach node xdut.n1 xdut.n2 xdut.n3 xdut.n4
  meas tran hi max v($node) from=$&tsa to=$&tsb
  meas tran lo min v($node) from=$&tsa to=$&tsb
  let this = 100*(hi - lo)/$vddv
  if this < swing
    let swing = this
  end
end
let swing_pct = swing
print swing_pct
.endc
.end
