# Noise-free start-up takes over 20 cycles at ss_cold

## What was seen

The startup bench at ss_cold with noise_scale 0 took 22.60 cycles from preset 0000 to full swing, and 22.27 from 1111, against 20 for the own row on start-up with node noise at 0, 0.3 and 3 times its estimate. That is a standalone ngspice run of the deck that `signoff sim signoff/edequa.toml startup --corner ss_cold` wrote on commit 429ead2, with the noise level set to 0 (schematic). With the estimated noise the worst state took 4.68 cycles.

## Cause

0000 and 1111 tie both latches, and with no injected noise the ring leaves that tie on numerical noise alone. The whole run on commit dabacac gave 15.97 cycles for the same case. The guard legs of commit 429ead2 are the largest change to the latch halves since then, and we have not traced the rise further.

## Fix

None yet. The row stays missed at this level until the cells change, and the case stays in it.
