# pbias left no headroom for the DAC at 0.9 V, ss, -20 C

## What was seen

At ss, 0.9 V, -20 C the trim search found no running code, and a run at code 15 gave 360 MHz with pbias at 0.07 V (exploratory transient run, schematic).

## Cause

The pbias diode ran at about 20 uA/um, which needs a source-gate voltage near 0.83 V at that corner. That left the DAC's unit sinks about 70 mV, so they sat in triode and the bias current fell short of its code. The nbias copy device had the same problem at its drain.

## Fix

Both diodes and every starving device are twice as wide at the same ratio, so the current density and the overdrive are lower. The same run at code 15 then gave 489 MHz. The mirror ratio was then raised from 4.8 to 5.5 to bring the slow corners inside the trim range.
