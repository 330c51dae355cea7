# Model frequency 11% slow with the stage on its schematic

## What was seen

The first stage bench held ipi_inverter and latch_half from cells/ with the layout's wiring of n1 (12.5 fF from the extracted ring_core, coupling to n2, n3 and n4 kept on those driven nodes). At tt, at the DAC current of code 5 (22.42 uA), it converged to a period of 2213 ps, so the model gave 451.9 MHz. A diagnostic run of the whole IP at code 5 (the model bench's ring deck run by hand, extracted core, settled 60 to 80 ns) gave 508.8 MHz, 11.2% faster. The node waveforms had the same shape in both, but the stage's rising delay was 459 ps against 414 ps in the ring.

## Cause

The kit's sg13_lv_nmos and sg13_lv_pmos take pre_layout=1 unless told otherwise. With it the model adds its own estimate of the overlap and fringe capacitance of a device that has not been drawn (lov and cfrw in the kit's parameter files). Magic's extraction writes pre_layout=0 on every device and puts the drawn wiring beside it. The schematic stage with the extracted wiring therefore carried both the estimate and the wiring.

## Fix

The stage bench runs stage 1 of the drawn core: the ring_core of $SIGNOFF_NETLIST (the extraction that signoff substitutes), with n2, n3 and n4 driven by the copies of n1 and n1 alone left free. The same iteration at the same current then converged to 1950 ps (512.6 MHz, stage data alone). No model parameter was fitted to the ring. The first model bench run on this (`signoff sim signoff/edequa.toml model --corner tt`) gave 511.67 MHz against 508.82 MHz, 0.56%.

## Falling delay left open by a driven latch partner

With n1 as the only free node, the stage at ss_cold converged to different periods at the same current of 16.99 uA: 2448 ps (falling delay -21 ps) with the next period damped by 0.7, and 2632 ps (+19 ps) with the driven falling crossing damped as well, against the ring's 2455 ps. Undamped, the periods swung by up to 20% between runs and had not converged in eight.

At 0.9 V the fall of n1 is a slow fight between the inverter pull-down and the latch pull-up, and it ends when n3 rises. With n3 driven as an ideal copy, the latch's regeneration between n1 and n3 is cut, and the fall follows wherever the copy puts n3's rise. The falling delay then carries no information of its own, and the period drifts with it.

The stage bench therefore leaves both halves of latch A free: n1 and n3 (stages 1 and 3) run on the drawn core, and n4 and n2 are n1 and n3 delayed through ideal lines of delay D, so the pair is fed copies of its own outputs. The loop has one inversion, so it runs at 2 (D + td), and D is set to the td of the last run until the loop runs at 4 D. At ss_cold this settled in three or four runs (2541 ps at 16.99 uA, 393.6 MHz), and at tt the first run at D = 500 ps was already within 0.2% (1996 ps, 500.9 MHz).

With the pair the model reads the ring 1.0 to 3.4% slow at the five corners (doc/model.md).
