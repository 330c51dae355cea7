# Logic bench

The self-test logic (rtl/edequa_selftest.sv, described in doc/selftest.md) is checked in Icarus by two testbenches, which one command bench compiles and runs:

- benches/logic_tb.sv is self-checking. It drives the logic from a behavioural ring clock at a given frequency and an ideal 20 MHz clk_ref, and judges st_count, st_done and st_pass of every case.
- benches/selftest_reset_tb.sv is the reset test. It fails on any unknown output from the first reset on, through a whole run and two more resets.
- benches/logic.py compiles both with `iverilog -g2012` into $SIGNOFF_DIR (build/logic outside signoff), runs them with vvp and prints `failures` and `unknown_outputs`, which the rows logic_bench and logic_reset hold to 0.

The healthy ring runs at the model's frequency, `frequency_mhz("tt", TRIM_DEFAULT)` from model/edequa_model.py. The other cases use fixed frequencies.

## Ring model

The model places every st_clk edge from the first one, so the period is exact on average and each edge is within 0.5 ps of its ideal time. Each case can set the frequency, the first edge, a time after which the ring stops, the level at which a stopped ring rests, and a uniform jitter on each edge.

The gate is exactly 16 clk_ref periods, so a free-running ring at f counts within one of N = f x 800 ns / 4. With a 1 ps allowance for edge placement and the jitter added, the allowed counts are those between N - 1 and N + 1. A count that is an integer with the ring's phase free could come out as N - 1, N or N + 1, so the window edges are tested with a locked ring instead. A locked ring has its rising edges 1/8 of a period after a clk_ref edge. With N an integer, one clk_ref period is N/4 ring periods, so no rising edge comes within 1/8 of a period of a clk_ref edge and the count is exactly N. The bench refuses a locked case whose N is not an integer.

The expected verdict comes from the allowed counts and the window (95 to 105, or 8 and more with st_guard high). Where the allowed counts give both verdicts, the case cannot decide and fails.

## Checks

Every counted case must meet the following:
- The count is among the allowed counts, and st_pass equals the expected verdict.
- st_done rises within 1.28 us of st_start for a ring of 400 MHz or more, because the transistor-level selftest bench stops at 1.3 us and raises st_start at 20 ns. Slower rings must finish before the watchdog.
- No output is unknown after reset, sampled at every output change and in the middle of each clk_ref period.
- st_pass stays low until st_done.
- The outputs do not move for 800 ns after st_done.
- No high pulse of the gated clock (dut.ring_clock) is shorter than 40% of the ring period.

A stopped-ring case must have st_done 48 to 50 clk_ref periods after st_start, with st_pass low and a count no larger than the ring cycles after st_start divided by 4. The watchdog counts its 48 periods once st_start has passed its two clk_ref flops. The same checks on unknowns, st_pass before st_done, held outputs and glitches apply.

Each case prints one line ending in PASS or FAIL with its reasons, and the testbench ends with `logic_failures=N cases=M`. The bench requires that line exactly once, with M case lines of which N failed. Otherwise it prints no figure and exits non-zero, as it does for a missing tool, a compile error or a vvp crash. A testbench that runs past 1 ms of simulated time stops itself with $fatal.

## Cases

f is the model's frequency, 502.1 MHz in the run below. Offsets of st_start are from a clk_ref rising edge.

| Case | Stimulus | Expected count | Expected verdict |
|---|---|---|---|
| healthy | f, free phase, st_start at 10 ns | N - 1 to N + 1 | pass |
| healthy_jitter | as healthy, 10 ps peak uniform jitter on each edge | N - 1 to N + 1 | pass |
| ideal_500 | 500 MHz, locked | 100 | pass |
| count_94 | 470 MHz, locked | 94 | fail |
| count_95 | 475 MHz, locked | 95 | pass |
| count_105 | 525 MHz, locked | 105 | pass |
| count_106 | 530 MHz, locked | 106 | fail |
| guarded_12 | 60 MHz, locked, st_guard high | 12 | pass |
| guarded_8 | 40 MHz, locked, st_guard high | 8 | pass |
| guarded_7 | 35 MHz, locked, st_guard high | 7 | fail |
| guarded_5 | 25 MHz, locked, st_guard high | 5 | fail |
| saturated | 1600 MHz, locked | 255 | fail |
| saturated_guarded | 1600 MHz, locked, st_guard high | 255 | pass |
| stopped_never_low | no st_clk edge, st_clk low | 0 | fail by the watchdog |
| stopped_never_high | no st_clk edge, st_clk high | 0 | fail by the watchdog |
| stopped_in_settle | 500 MHz, stops 20 ns after st_start | 0 to cycles / 4 | fail by the watchdog |
| stopped_in_gate | 500 MHz, stops 500 ns after st_start | 0 to cycles / 4 | fail by the watchdog |
| stopped_after_gate | 500 MHz, stops 1 ns after the gate closes (dut.gate) | 0 to cycles / 4 | fail by the watchdog |
| slow_ring_watchdog | 14 MHz, settles, gate still open at the watchdog | 0 to cycles / 4, held | fail by the watchdog |
| start_at_ref_edge | f, st_start on a clk_ref edge | N - 1 to N + 1 | pass |
| start_after_ref_edge | f, st_start 1 ps after | N - 1 to N + 1 | pass |
| start_before_ref_edge | f, st_start 1 ps before | N - 1 to N + 1 | pass |
| start_before_ring_rise | 500 MHz, locked, st_start 1 ps before st_clk rises | 100 | pass |
| start_after_ring_rise | as above, 1 ps after | 100 | pass |
| start_before_ring_fall | as above, 1 ps before st_clk falls | 100 | pass |
| start_after_ring_fall | as above, 1 ps after | 100 | pass |
| sweep_00 to sweep_39 | f, st_start at k x 1.25 ns, the ring's first edge 30 + 0.37 k ns before st_start | N - 1 to N + 1 | pass |
| prescaler_gated | f, st_start low for 1 us after reset, one run, st_start low for 1 us | none | prescaler and gated clock still while st_start is low |

The sweep moves st_start over one clk_ref period in 40 steps and moves the ring's phase against clk_ref with it. prescaler_gated watches dut.prescale and dut.ring_clock (design review, DR-17). It also requires the prescaler to run during the run, so a broken reference cannot pass it.

## Reset test

The reset test runs the logic with an ideal 500 MHz st_clk. It asserts st_rst_n shortly after time zero, so the flops see an edge, then holds st_start low for 200 ns, resets in the middle of a counting gate, makes a whole run and resets again. Every output bit is sampled at each st_clk edge and each output change from the first reset on, and the outputs must read 0 in and after each reset. It prints `samples=N unknown_outputs=N not_cleared=N finished=0|1`.

The bench prints `unknown_outputs` as the number of output bits ever seen unknown. Outputs not cleared by a reset, or a run that never ends, are added to `failures`. A reset test with no sample gives no figure. tests/test_selftest_rtl.py runs the same testbench, and also on tests/cases/selftest_noreset_stub.sv, whose count has no reset and must show 8 unknown bits.

## Planted fault

tests/faults/gate_15_periods.patch holds the gate for 15 clk_ref periods instead of 16. The [[fault]] entry expects it to fail spec:logic_bench. On a patched copy the healthy part counts 93 (N is 93.7 at 499.5 MHz), and 56 of the 67 cases fail (`signoff sim signoff/edequa.toml logic --corner tt` on a copy of commit d4c11c1 with the patch applied). tests/test_logic_bench.py applies the patch to a copy of the RTL and checks the same, and also runs eight small mutants of the RTL, each of which must fail the cases named for it.

## Icarus notes

- In Icarus 13, `$isunknown` of a concatenation returns 1 whatever its bits. The testbench gathers the outputs in a vector first.
- In Icarus 13, `?:` with string operands does not return the string. The testbench builds its messages with if.

## Results

RTL in Icarus 13.0, from `signoff sim signoff/edequa.toml logic --corner tt --out build/scratch/logicB` on commit 52fe662, with the frequency from model/edequa_model.py at tt and code 5 (502.1 MHz).

| Figure | Value |
|---|---:|
| failures | 0 |
| unknown_outputs | 0 |
| cases | 67 |
| healthy count (N = 100.4) | 101 |
| sweep counts | 100 in 21 steps, 101 in 19 |
| st_done after st_start, healthy sweep | 1088.8 to 1137.5 ns |
| st_done after st_start, watchdog cases | 2490.0 ns (49.8 periods) |
| reset test samples | 2452 |

The window edges counted exactly 94, 95, 105 and 106, and the guarded cases 12, 8, 7 and 5, each with its expected verdict. slow_ring_watchdog failed on the RTL before commit 41cb0c5, because its count rose from 2 to 3 after st_done (doc/failures/selftest-count-after-watchdog.md).

The bench runs the RTL with no gate delay, so it says nothing of the logic's timing. At 0.9 V the ring-rate part is shown on the kit's transistor cells by the selftest_gates bench (doc/selftest.md).
