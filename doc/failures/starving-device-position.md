# Ring capped near 400 MHz by the starving device's own gate charge

## What was seen

With the starving devices between the switches and the output, as first drawn, the ring would not pass about 410 MHz at tt, 1.2 V, whatever the current. Doubling the bias current raised the frequency by only 1.4 times, and the whole IP drew 730 to 800 uW at 390 to 410 MHz (exploratory transient runs of the schematic at tt, codes 7 and 15, with the sizes of that time).

## Cause

The node between the switch and a starving device next to the output swings from one rail to the other every cycle. That node carries the starving device's gate-source capacitance, about 2/3 of its gate area, 30 to 50 fF for the wide devices needed for matching. The switch had to charge it before the starving device conducted, so each edge started late and slowly, and the charge cost power on top of the node's own.

## Fix

The starving devices now sit at the rails (behind the enables) and the switches at the output. The node between them keeps the starving device's drain capacitance only, and its gate-source voltage stays fixed. The same sizes ran at 1.15 GHz at tt, code 7, so the starving widths could be scaled back down to reach 500 MHz at about 500 uW (exploratory runs at tt, schematic).

The charge on the internal node still reaches the output when the switch closes. The trim bench's f(15)/f(0) shows how much range that costs.
