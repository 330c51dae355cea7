# Ring current far below the mirror ratio

## What was seen

At tt, code 7, the inverter pull-up carried 77 uA and the pull-down 105 uA, where the width ratio to the bias diodes promised about 170 uA on both (DC run of one inverter against the real DAC, schematic). The trim range in current was 1.57 instead of 2.07, and the pull-up was weaker than the pull-down, so the latch ratios set by width came out wrong (Lp/In 0.96 against 1.3 intended).

## Cause

The starving devices had the enable and the switch in series with their source, while the diodes had nothing. The drop across those devices came straight off the starving device's gate-source voltage.

## Fix

Each bias diode now sits under a copy of the inverter's enable at the same width ratio, and the switches moved to the output side, where their drop no longer changes the current. The measured ratios now follow the widths to within a few percent at tt.
