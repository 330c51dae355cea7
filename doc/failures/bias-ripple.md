# Bias lines moved with the ring's edges

## What was seen

pbias moved between 0.32 and 0.37 V and nbias between 0.69 and 0.76 V every ring cycle at tt (exploratory transient run, schematic), with only the 10 fF wire estimate on each line.

## Cause

Every starving gate couples the edges of its drain into the shared bias line, and the bias diode's 1/gm of several kOhm could not hold the line.

## Fix

bias_dac now carries a MOS capacitor of about 1.5 pF (10 um by 10 um) on each line. pbias now moves by under 10 mV (same run after the change).
