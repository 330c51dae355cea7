# Two guard steps do not halt the ring at slow, 0.9 V, 27 C

## What was seen

With two guard steps the ring started from all 16 preset states at ss_cold with 27 C, at 437 MHz (guard bench, schematic). On the SNM stage the WSNM at ss with 27 C was still 86 to 187 mV at four steps, while at ff_cold it crossed zero at 1.72 steps.

## Cause

The WSNM margin, counted in guard steps, is more than twice as large at ss with 27 C as at ff_cold. No fixed step can then stay inside it at ff_cold and double past it at ss. Neither a four times wider latch pull-down switch nor four times wider guard enables moved the ss margin by more than 25 mV, so the step is not lost in a narrow series device.

## Fix

Not made yet. The guard mechanism and the latch ratios are to be chosen again from the design margin diagram, and the latch is not weakened to fit the screen. guard_twice_halts stays on signoff/pending with its figure. The runs are in the guard-step note (doc/guard_step.md).
