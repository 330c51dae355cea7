# Self-test logic too slow for the ring at 0.9 V slow

## What was seen

The self-test's ring-clock domain was taken from the stock flow's synthesis and simulated on the kit's transistor cells, clocked by the IP's own st_clk at code 15 (selftest_gates bench, commit 68727c6). The settle never ended in 43 gated ring cycles at ss_cold (490.0 MHz), at ss_hot (507.1 MHz) and at ss, 0.9 V, 27 C (497.1 MHz). At ss_cold and at 27 C the prescaler also stopped after its first cycle. With settled never high the counting gate never opens, and the run ends on the watchdog with st_pass low, so every healthy slow part would fail the first step of the screen.

The selftest bench had passed at every corner, because d_cosim runs the RTL with no gate delay. The flow had passed, because it times the block at 1.08 V and above.

## Cause

- The 5-bit settle counter ran on the gated ring clock. Its carry path is the longest path at the ring rate, and at 0.9 V on slow devices it takes more than a ring period.
- The gated ring clock drove the eight registers of the prescaler and the settle count. With no clock tree and the kit's wire-load estimate, the AND gate pulled it down only to about 0.17 V in the 0.6 ns low phase of st_clk (each phase is high for about 70% of the period at 0.9 V slow), which is too little for the flops' master latches at -20 C and 27 C.

## Fix

Only the prescaler and the clock gate run at the ring rate now. The settle count runs on the divided clock, five of its periods for the 20 ring cycles, and the prescaler is a two-stage Johnson counter, whose ring-rate paths are a flop and at most an inverter. It resets to 11, so the divided clock rises on every fourth ring cycle and the settle still ends on the 20th. The gated ring clock drives two registers and swings from rail to rail.

With the fix the same bench gives a settle after 20 gated ring cycles and exactly 4 ring cycles in every divided period at all three conditions (commit 52fe662). The own rows selftest_gates_settle and selftest_gates_divide, at ss_cold and ss_hot and at 27 C, keep the case.
