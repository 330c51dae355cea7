# Self-test count moved after a watchdog end

## What was seen

In the logic bench (benches/logic_tb.sv, case slow_ring_watchdog) a 14 MHz ring settled, the counting gate opened, and the watchdog ended the run 49.8 clk_ref periods after st_start with st_done high, st_pass low and a count of 2. The count rose to 3 about 225 ns later, while st_done was high. Rings of 12.5 to 16.7 MHz did the same, by one or two counts (RTL in Icarus 13, before this fix).

## Cause

The watchdog ends a run in the clk_ref domain and drops the gate there. The gate reaches the counter through two flops on the divided ring clock, so a ring that is still running counts up to two more divided cycles after st_done. A stopped ring has no such cycles, which is why the stopped-ring cases did not show it. The port table promises a valid count with st_done.

## Fix

The watchdog also sets a flag (timed_out) that closes the ring clock gate. It enters the same latch as st_start, which is transparent while st_clk is low, so the gated clock ends without a glitch and has no rising edge after st_done. The count then holds at its value when the watchdog fired. The normal end of a run is unchanged. The logic bench passes all its cases with the fix, and rings of 12.5 to 20 MHz hold their count after st_done.
