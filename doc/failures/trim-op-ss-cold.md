# Trim sweep lost its operating point at ss_cold

## What was seen

On commit 429ead2, `signoff sim signoff/edequa.toml trim --corner ss_cold` (schematic) stopped at code 1 with "Transient op failed, timestep too small" and trouble at node iref. Dynamic gmin, true gmin and source stepping had all failed before the transient operating point was tried, so the bench printed no figure.

## Cause

The operating point of code 1 is solved right after the 14 ns run of code 0 in the same ngspice process, at the deck's reltol of 1e-4. We did not trace why only this code fails. The reference node is fed by a 10 uA source with 5 MOhm beside it and carries the gates of all the DAC's unit sinks, so a poor starting guess leaves it far from its solution.

## Fix

The trim bench now runs at reltol 1e-3 with a 20 ps step cap (doc/cpu.md). The same sweep then finds the operating point of every code at ss_cold and chooses code 12. The case stays as a run of the trim bench at ss_cold, which CI makes.

The failure did not recur at reltol 1e-4 either once the phase buffers and the pbias diode had changed, so the change of tolerance is not shown to be what cured it.
