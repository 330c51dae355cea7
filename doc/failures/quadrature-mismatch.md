# Quadrature error above 3 deg under mismatch at 0.9 V slow

## What was seen

The quadrature_error row asks for at most 3 deg in every mismatch sample. At ss_cold three designs were run with `signoff sim signoff/edequa.toml quadrature --corner ss_cold --samples N` (schematic). The spacing sigma is taken over every sample and all four spacings, from the saved phases.

| Attempt | Design | Samples | Worst | Over 3 deg | Spacing sigma |
|---|---|---:|---:|---:|---:|
| 1 | first cut, commit 429ead2: buffers on the same-phase node, timed by the rising ring edge | 12 | 6.99 deg | 4 | 2.20 deg |
| 2 | inverting buffers on the complementary node and the pbias diode 7% narrower, commit e943ebd | 60 | 5.45 deg | 16 | 1.68 deg |
| 3 | as 2, with the inverter nmos switch XMnsw at 5.2 um instead of 2.6 um (scratch copy) | 12 | 3.55 deg | 2 | 1.54 deg |

The signoff/pending entry of the first cut records 5.95 deg worst of 60 samples with 19 over 3 deg.

## Cause

The error is the sum of many devices' trip-point sigma over the edge slope (doc/quadrature_mismatch.md). The rising ring edges carry 2.4 to 2.5 deg of spacing sigma at 0.9 V slow, so attempt 2 times every phase on the falling edges, which carry 1.4 deg where the new buffer trips. What is left is led by two inverter devices. The nmos starving device cannot gain matching from width near gm/ID of 9, and a longer device does not track the bias diode and latch halves at L = 0.3 um. The nmos switch can grow, and attempt 3 shows the gain, but the stronger pull-down took the SNM stage's RSNM(L) from 35.1 to 8.9 mV at ss_cold and 3.7 mV at ss_hot (`signoff sim signoff/edequa.toml snm --corner ss_cold,ss_hot --samples 0`), which leaves the 30-sample margin rows almost no room. The 30-sample runs were not made for it. Its trim and power were not run.

## Fix

Attempt 2 is kept. A larger switch would need the latch pull-up resized with it on the design margin diagram, which belongs to the screen design. Lowering the ring's own mismatch further needs the inverter nmos starving device and the bias diode and latch halves to move to a longer length together.
