# Preset driver too weak against the latch

## What was seen

With 2 um and 1 um preset devices, the preset levels at tt were 0.99 V and 0.14 V instead of the rails (exploratory run of the whole IP, schematic).

## Cause

The preset driver fights the latch half that holds the opposite state, and the plan asks for five times the latch half's current with both guard legs on.

## Fix

The driver devices are now three times wider (6 um in the pull-up, 3 um in the pull-down, two in series each). The preset levels are now 0.07 V and 1.19 V at tt, 0.1 ns before release (startup bench, tt, schematic, all 16 states). The offset from the rail is the latch half's current through the driver. The five-to-one margin with both guard legs on is not yet shown at every corner; the guard bench shows only whether each state starts or halts.
