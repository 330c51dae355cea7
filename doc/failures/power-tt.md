# Power at typical over its limit on the extracted core

## What was seen

With the drawn core of commit 76710ca, the trim bench at tt gave 652.5 uW at code 10 against the limit of 600 uW (CI run of 76710ca, extracted core). On the schematic, with its 4 fF wire estimate, the same bench had given 579.7 uW. A scratch copy of the quadrature deck at tt with the supplies of the blocks split (code 10, reduced extracted core of commit bcbaff6) drew 360 uW in ring_core, 184 uW in the four phase buffers with their loads, 75 uW in bias_dac, 21 uW in the tap cells and 12 uW for the reference.

## Cause

Each ring node carried 26.6 fF of drawn wiring. The core's share is set by the charge moved at 500 MHz, so the wiring alone cost about 65 uW. The DAC steered every unit that the code leaves off into a dump node at vdd, which burnt (15 - code) uA for nothing.

## Fix

- First attempt: none on the sizing, the row stayed listed.
- Second attempt, layout: the third layout of the core (doc/failures/layout-node-capacitance.md) brought the wiring to 12.5 fF a node. The ring then needs code 5 at tt, and the trim bench gave 607.2 uW at 508.8 MHz (commit 39df3ee, reduced extracted core).
- Third attempt, bias_dac: the trim code is static in use, so the units that the code leaves off are now switched off instead of steered. The trim bench then gives 592.7 uW at tt, code 5, 508.8 MHz, with every corner's trim error at 2.02% or less (`signoff sim signoff/edequa.toml trim --corner CORNER --samples 0` at all five corners, commit e06ec1c, reduced extracted core). The row is met with 7.3 uW to spare. A switched-off unit's sink node falls to vss and must recharge when its bit rises; a live trim step was not rerun with the switched units.
