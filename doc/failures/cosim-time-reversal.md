# Self-test run voided by time reversals in the Icarus shim

## What was seen

With reltol 1e-3, trtol 7 and a 20 ps step cap in its d_cosim run, the selftest bench at ss_cold logged 31 lines "time reversal (... ) in Icarus Shim VPI" between 247 and 880 ns, and the bench voided the run. The count in the trace was still 100. The same settings gave a clean run at tt (schematic, `signoff sim signoff/edequa.toml selftest --corner ss_cold --samples 0 --at guard_steps=0 --at temp=-20`).

## Cause

The reversals came every 8.006 ns, four ring periods, so at the edges of the divided clock in the logic. The step control rejected an analog step after d_cosim had already moved Icarus to the end of it, and the shim cannot step back. With a 20 ps cap the step was set by the truncation error for much of the run, so such rejections could happen at any logic edge.

## Fix

The d_cosim run caps its step at 15 ps, which binds nearly everywhere at reltol 1e-3 and trtol 7. The same deck at ss_cold then ran with no reversal and counted 100 at 499.8 MHz, and the bench then ran clean at all five corners (doc/cpu.md). A cap of 10 ps, or reltol 3e-4 with 10 ps, also ran clean at ss_cold and took longer. trtol 1 with a 20 ps cap ran clean there as well, but its step was set by the truncation error for much of the run, which leaves the hazard in place.
