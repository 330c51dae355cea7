Edequa start-up from all 16 preset states
.include $ROOT/cells/edequa.spice
.include $ROOT/benches/ring_bench.inc
.param release=1n guard_steps=0

* NODE NOISE
* Each ring node gets a seeded gaussian current, held for 50 ps (10 GHz noise bandwidth, above the node's own).
* Its rms is noise_scale times sqrt(4kT gamma gm / (2 x 50 ps)) with gamma = 1, T = 300 K and gm = 4 mS,
* the starving and latch devices on one node at the tie point at tt: 0.81 uA.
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
destroy all

* The pullup_weak rows count started states alone.
set tmin = 0
set window = 1
set hold_swing = 0.9
set states_only = 0
if pullup_weak >= 1
  set states_only = 1
end
.endc
.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/preset_loop.inc
.end
