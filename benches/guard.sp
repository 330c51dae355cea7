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
set states_only = 1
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
* measured from 1100 as in the search. Near the halt at 0.9 V slow the guarded ring leaves 1100
* at about 400 MHz for four cycles and then runs at under 100 MHz (89 MHz at ss_hot, extracted),
* so the period is taken between the seventh and eighth rising edges, and from the second to the
* fourth where the ring is too slow for those. A ring that does not run keeps the searched frequency.
if $steps > 0.5
  alter vp1 dc=$vddv
  alter vp2 dc=$vddv
  alter vp3 dc=0
  alter vp4 dc=0
  set deck_reltol = "$reltol"
  option reltol=1e-3
  tran 20p 60n
  let tsa = 0
  let tsb = 0
  meas tran tsa when v(xdut.n1)=$vhalf rise=7
  meas tran tsb when v(xdut.n1)=$vhalf rise=8
  if tsb > tsa
    let tmp = 1/(tsb - tsa)
    set freq = "$&tmp"
  else
    let tsa = 0
    let tsb = 0
    meas tran tsa when v(xdut.n1)=$vhalf rise=2
    meas tran tsb when v(xdut.n1)=$vhalf rise=4
    if tsb > tsa
      let tmp = 2/(tsb - tsa)
      set freq = "$&tmp"
    end
  end
  option reltol=$deck_reltol
  echo "guard steps $steps: preset runs timed at $freq Hz"
  destroy all
end
.endc
.include $ROOT/benches/preset_loop.inc
.end
