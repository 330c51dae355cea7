# Phase buffer delay sigma above 1.5 ps at 0.9 V slow

## What was seen

The own row phase_buffer_delay_sigma asks for at most 1.5 ps over 12 samples at ss_cold and ss_hot, with the bench's input ramp of 1.5 mV/ps. Three buffers were run (`signoff sim signoff/edequa.toml phase_buffer --corner CORNER --samples 12`, schematic):

| Attempt | Buffer | ss_cold | ss_hot | tt | Input charge over vdd, ss_cold | Power at tt |
|---|---|---:|---:|---:|---:|---:|
| 1 | first cut: two inverters on the same-phase node, nmos input 2.6/0.25 um (commit 429ead2) | 3.98 ps | 3.99 ps | 2.66 ps | 12.1 fF | 42.6 uW |
| 2 | three inverters on the complementary node, pmos input 6/0.2 um (cells/phase_buffer.spice) | 2.43 ps | 2.32 ps | 1.34 ps | 14.1 fF | 45.8 uW |
| 3 | as 2, with xp1 12/0.25 um, xn2 6/0.25 um, xp3 8/0.15 um (scratch copy) | 1.14 ps | not run | 0.97 ps | 31.3 fF | 67.9 uW |

Attempt 3 meets the row on the bench alone. It was not run on the whole IP.

## Cause

Each stage adds its trip-point sigma over the slope of its input. The first stage sees the slow ring edge, so only gate area lowers its share, and at 0.9 V slow the pmos first stage also drives mid1 slowly, so the second stage needs area too. Attempt 3 adds about 17 fF to every ring node. The node budget in doc/quadrature_mismatch.md has no room left: at ss_cold one femtofarad costs about 1.9% of frequency at code 15, and 7% more starving current bought only 2.5%. The buffers of attempt 3 alone would add about 88 uW at tt to the 579.7 uW of attempt 2, past the 600 uW row, before the ring's own extra current.

## Fix

Attempt 2 is kept, because it also moves the phase timing onto the falling ring edges, which carry about half the ring's mismatch variance at 0.9 V slow. The row stays missed at 2.43 ps. Closing it needs either power for about 17 fF more on each node with its current, or ring edges steeper than the 1.5 mV/ps that the bench assumes.
