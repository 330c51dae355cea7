Edequa production screen: start-up from all 16 preset states with the guard step on
.include $ROOT/cells/edequa.spice
.include $ROOT/benches/ring_bench.inc
.param release=1n guard_steps=1
vsteps steps 0 {guard_steps}
rsteps steps 0 1Meg

* NODE NOISE
* As in the startup bench: a seeded gaussian current on each ring node, held for 50 ps, with an rms of
* noise_scale times sqrt(4kT gamma gm / (2 x 50 ps)) for gm = 4 mS and gamma = 1, 0.81 uA.
.param inoise={noise_scale*sqrt(4*1.38e-23*300*4e-3/(2*50e-12))}
in1 xdut.n1 0 trrandom(2 50p 0 {inoise} 0)
in2 xdut.n2 0 trrandom(2 50p 0 {inoise} 0)
in3 xdut.n3 0 trrandom(2 50p 0 {inoise} 0)
in4 xdut.n4 0 trrandom(2 50p 0 {inoise} 0)

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
op
let tmp = v(vdd)
set vddv = "$&tmp"
let tmp = v(steps)
set steps = "$&tmp"
destroy all
.endc
.include $ROOT/benches/trim_search.inc

* GUARD PINS
* The search runs with the guard off, then guard and guard2 are raised for the presets.
.control
if $steps > 0.5
  alter vg dc=$vddv
end
if $steps > 1.5
  alter vg2 dc=$vddv
end
echo "guard steps $steps"

* GUARDED FREQUENCY
* The guard slows the ring, so the preset runs are timed from its frequency with the guard on,
* measured from 1100 as in the search. One step takes the ring to about 150 MHz, so the run
* holds two periods down to about 120 MHz. A ring that does not run keeps the searched frequency.
if $steps > 0.5
  alter vp1 dc=$vddv
  alter vp2 dc=$vddv
  alter vp3 dc=0
  alter vp4 dc=0
  tran 10p 32n
  let tsa = 0
  let tsb = 0
  meas tran tsa when v(xdut.n1)=$vhalf rise=2
  meas tran tsb when v(xdut.n1)=$vhalf rise=4
  if tsb > tsa
    let tmp = 2/(tsb - tsa)
    set freq = "$&tmp"
  end
  echo "guard steps $steps: preset runs timed at $freq Hz"
  destroy all
end
.endc
.include $ROOT/benches/preset_loop.inc
.end
