# Trim sweep stopped by a failed operating point at ss_cold

## What was seen

One run of `signoff sim signoff/edequa.toml trim --corner ss_cold` on the cells of commit 429ead2 (schematic) stopped with "Transient op failed, timestep too small" at code 1, with ngspice naming node iref. Code 0 and codes 2 to 15 ran in the same deck (code 15 at 505.1 MHz in the 14 ns sweep), and the bench exited with 1, so trim_error and power printed no figure at ss_cold.

## Cause

Not found. Gmin and source stepping both failed for that code only. The later runs of the same bench at ss_cold on the new cells (inverting phase buffers, then the narrower pbias diode) ran every code.

## Fix

None in the bench. The failure is recorded because a missed operating point fails the trim rows, and a rerun of the whole signoff run will show whether it comes back.
