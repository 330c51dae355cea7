# Guard bench void at slow, 0.9 V, 27 C with one step

## What was seen

`signoff sim signoff/edequa.toml guard --corner ss_cold --at temp=27 --at guard_steps=1 --samples 0` (schematic) started 12 of the 16 presets and classified the four tie presets (0000, 0101, 1010 and 1111) as neither started nor halted. measure.startup then voided the run, so guard_start and guard_start_ss_27c print no figure. For each of the four the measure reports that the nodes never all swing by 90% of vdd within one period, although n1 moves by 99.6 to 99.8% of vdd at the end of the run.

The run gives the same four presets on the cells of commit 429ead2, before the phase buffer and bias changes, and on the cells with them.

## Cause

Not found yet. With one guard step the latch is stronger, and a tie preset leaves its equilibrium only on the injected node noise. The runs were not traced further, so it is not known whether the ring leaves the tie late or settles into a state with partial swing.

## Fix

None yet. The phase buffer and bias changes neither cause nor mend it, so it is left to the guard work.
