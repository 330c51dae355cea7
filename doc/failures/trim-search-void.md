# Trim search voided by a failed measure

## What was seen

The startup bench's trim search printed "out of interval" for every code and the run never reached the presets.

## Cause

The search measured the third and sixth rising edges of n1 in 14 ns, which a ring slower than about 430 MHz does not reach. A failed measure leaves no vector, so the frequency expression failed too, and signoff voids any run with an ngspice error.

## Fix

The measures now default to zero before each run and use the second and fifth edges, and a code with no result counts as too slow. signoff lists the two measures as allowed to fail. Where no code runs at all, the preset loop writes freq_mhz 0 and stops, so the measure fails the run instead of dividing by zero.
