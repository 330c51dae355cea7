# Two guard steps do not halt the ring at slow, 0.9 V, 27 C

## What was seen

With two guard steps the ring started from all 16 preset states at ss_cold with 27 C, at 437 MHz (guard bench, schematic). On the SNM stage the WSNM at ss with 27 C was still 86 to 187 mV at four steps, while at ff_cold it crossed zero at 1.72 steps.

## Cause

The WSNM margin, counted in guard steps, is more than twice as large at ss with 27 C as at ff_cold. No fixed step can then stay inside it at ff_cold and double past it at ss. Neither a four times wider latch pull-down switch nor four times wider guard enables moved the ss margin by more than 25 mV, so the step is not lost in a narrow series device.

## Fix

The cause was traced to the latch pull-up switch (doc/write_probe.md). At 0.9 V slow it is in triode with under 0.2 V across it and carries no more than In, and every first-cut guard pull-up leg joined behind it. Each guard leg is now a whole parallel leg with its own switch at the output, so the pull-up legs hold the high node above the trip point and the write rests on Ip against Ln at every corner. One step is about 0.6 inverter currents of pull-down and 0.4 of pull-up at every corner. With it the ring starts from all 16 presets at ss_cold with 27 C, and with two steps it halts in all 16 (doc/guard_step.md).
