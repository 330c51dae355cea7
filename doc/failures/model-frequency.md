# Model frequency 11% slow with the stage on its schematic

## What was seen

The first stage bench held ipi_inverter and latch_half from cells/ with the layout's wiring of n1 (12.5 fF from the extracted ring_core, coupling to n2, n3 and n4 kept on those driven nodes). At tt, at the DAC current of code 5 (22.42 uA), it converged to a period of 2213 ps, so the model gave 451.9 MHz. A diagnostic run of the whole IP at code 5 (the model bench's ring deck run by hand, extracted core, settled 60 to 80 ns) gave 508.8 MHz, 11.2% faster. The node waveforms had the same shape in both, but the stage's rising delay was 459 ps against 414 ps in the ring.

## Cause

The kit's sg13_lv_nmos and sg13_lv_pmos take pre_layout=1 unless told otherwise. With it the model adds its own estimate of the overlap and fringe capacitance of a device that has not been drawn (lov and cfrw in the kit's parameter files). Magic's extraction writes pre_layout=0 on every device and puts the drawn wiring beside it. The schematic stage with the extracted wiring therefore carried both the estimate and the wiring.

## Fix

The stage bench runs stage 1 of the drawn core: the ring_core of $SIGNOFF_NETLIST (the extraction that signoff substitutes), with n2, n3 and n4 driven by the copies of n1 and n1 alone left free. The same iteration at the same current then converged to 1950 ps (512.6 MHz, stage data alone). No model parameter was fitted to the ring. The first model bench run on this (`signoff sim signoff/edequa.toml model --corner tt`) gave 511.67 MHz against 508.82 MHz, 0.56%.

## Convergence at ss_cold

With the next period set to the predicted one, the stage at ss_cold swung around its answer (2175, 2893, 2624, 2515, 2378, 2434, 2470, 2453 ps) and had not converged in eight runs. The output's shape carries the last run's error into the next one. The next run is now driven 0.7 of the way from the old period to the predicted one.
