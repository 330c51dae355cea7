# Two-step guard runs stopped while the ring was still halting

## What was seen

In the CI run on commit 76710ca, the guard bench at ss_cold, 27 C, with two steps on the extracted core classified 13 of 16 presets as neither started nor halted, so the run was void and guard_twice_halts and guard_twice_halted_states printed no figure. The log shows runs stopped near 9.5 ns with "phases stop" and n1 still moving by 45 to 67% of the supply. Three presets halted at the ratioed levels seen on the schematic (0.134 V and 0.72 V). On the schematic of commit 5a8d0ef the same bench halted all 16.

## Cause

The preset loop stopped a run three periods after the first period in which all four nodes swung over 90% of the supply. On its way to a halt the ring can swing fully once or twice, and the slower extracted ring did so, so the run stopped in the middle of the halting transient. The measure then saw phases that stop and nodes that still move, which is neither a start nor a halt.

## Fix

The loop now stops only once full swing has held in every period for three periods after it was first seen, and starts counting again whenever a period falls short. A ring that swings once on its way to a halt runs on to the static check or to 40 periods.

With the mended loop, `signoff sim signoff/edequa.toml guard --corner ss_cold --samples 0 --at temp=27 --at guard_steps=2` on the extracted core started 0 states and halted all 16, held at 0.136 V and 0.719 V. A whole CI run with the mended loop has not been made.
