# Latch pull-down of 0.7 Ip left the ring slow and power-hungry

## What was seen

With the first-cut latch (Ln/Ip about 0.7, Lp/In about 1.3) the ring ran at 140 to 280 MHz at tt for 440 to 460 uW, and a rising node spent most of the quarter period moving at 0.3 Ip (exploratory transient runs, schematic, several sizings).

## Cause

The rising node's current is Ip less Ln until its partner flips, so Ln/Ip = 0.7 leaves 0.3 Ip for the edge. Reaching 500 MHz would have needed three times the current, as the second review of the plan had estimated for the power budget.

## Fix

Ln/Ip is now about 0.2, so the rising node keeps 0.8 Ip. Lp/In stays near 1.3 so that latch B still breaks the 1010 and 0101 ties. The guard step was resized to match: one step on the pull-down is about 0.55 Ip, so one step leaves Ln + step below Ip and two steps take it past. The WSNM margin is then far from zero, so the design margin diagram and the guard-step runs decide the final widths.
