# Guarded ring judged on the trimmed period

## What was seen

With the preset loop of commit c219b65, `signoff sim signoff/edequa.toml guard --corner ss_hot --samples 0 --at guard_steps=1` on the extracted core was void. Presets 0101 and 1010 were "neither, phases stop at 93.9 ns" with n1 still moving by 94% of the supply, and the other 14 were counted as started with a last swing of only 17 to 21%. At ss with 27 C the same happened to six presets.

## Cause

With one guard step the ring at 0.9 V slow runs far below its trimmed frequency. It leaves the preset at about 400 MHz and settles within some 20 ns at 89 MHz (ss_hot) or 81 MHz (ss, 27 C), close to the halt that two steps reach. The measure judged swing, the last edge and the number of whole cycles over one period of the trimmed frequency (2.4 ns), which holds less than a quarter of the slow ring's cycle. An edge gap of one trimmed period then read as phases that stop, and the swing over that window read as a fraction of the real one.

## Fix

measure.startup takes the ring's own period from the last rising edges of ph0 and judges swing and edges over it where it is longer than the trimmed period. Start-up cycles are still counted in trimmed periods. Re-read with the new measure, the run above starts all 16 presets at 89 MHz with a swing of 92.9% or more, ss with 27 C starts all 16 at 81 MHz, and the two-step run at ss with 27 C still halts all 16 (held at 0.136 V and 0.719 V). Tests cover a ring at a quarter and half of the trimmed frequency, and one that latches at that speed.

The preset loop still checks its stop condition over trimmed periods, so a slow guarded ring runs to its 40-period limit. That costs CPU time but no figure.
