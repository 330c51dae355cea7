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
* measured from 1100 as in the search. Near its halt at 0.9 V slow the guarded ring leaves 1100 in
* its fast mode for 4 to 8 cycles, then breaks phase order once within about 20 ns and settles in a
* slow mode under 100 MHz (81 to 89 MHz at ss_hot and at ss with 27 C, extracted). The period is
* therefore taken from the first two rising edges after 35 ns, and from the second to the fourth
* where the ring is too slow for those. A running guarded state is judged after tmin, in its slow
* mode. Its swing is taken over one and a half periods, because the slow mode still slows by some
* percent after those edges, and a run stops once 80% of vdd has held, because the slow mode swings
* 89% at ss_hot (the measure judges full swing itself). A ring that does not run keeps the searched
* frequency.
set tmin = 0
set window = 1.5
set hold_swing = 0.8
if $steps > 0.5
  alter vp1 dc=$vddv
  alter vp2 dc=$vddv
  alter vp3 dc=0
  alter vp4 dc=0
  set deck_reltol = "$reltol"
  option reltol=1e-3
  tran 20p 70n
  let tsa = 0
  let tsb = 0
  meas tran tsa when v(xdut.n1)=$vhalf rise=1 td=35n
  meas tran tsb when v(xdut.n1)=$vhalf rise=2 td=35n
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
  set tmin = 5e-8
  echo "guard steps $steps: preset runs timed at $freq Hz"
  destroy all
end
.endc
.include $ROOT/benches/preset_loop.inc
.end
