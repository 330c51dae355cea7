# Self-test

The self-test counts ring cycles against the 20 MHz reference, so a tester can screen each part with one digital pin. After st_start the logic lets 20 ring cycles pass, then counts st_clk divided by 4 over 16 periods of clk_ref. A healthy part trimmed to 500 MHz counts 100. The logic is rtl/edequa_selftest.sv.

Only the clock gate and the prescaler run at the ring rate. At 0.9 V on slow devices a ring period leaves room for little more than a flop and one gate, so the prescaler is a two-stage Johnson counter and everything else runs on its output, the divided clock (8 ns at 500 MHz) or clk_ref. The settle is five periods of the divided clock. The prescaler resets to 11, so the divided clock rises on every fourth ring cycle and the settle ends on the 20th.

## Ports

| Pin | Direction | Function |
|---|---|---|
| st_clk | input | ph0 after its tap cell |
| clk_ref | input | 20 MHz reference |
| st_start | input | starts the sequence, and gates the prescaler clock while low |
| st_rst_n | input | asynchronous reset, active low, pulsed before every run |
| st_guard | input | the guard pin, which selects the guarded verdict |
| st_count[7:0] | output | count, saturating at 255 |
| st_done | output | the count and verdict are valid |
| st_pass | output | verdict |

After st_done the logic holds its count and verdict and ignores st_start until st_rst_n is pulsed low, so st_rst_n is pulsed low before every run. A second run without a reset reports the first run's result again.

## Verdict

| st_guard | st_pass is high for |
|---|---|
| low | 95 to 105 counts |
| high | 8 counts or more (40 MHz) |

The guard step slows a healthy ring well below 475 MHz, so with the guard on the window of the trimmed part would fail every good die. A guarded run only has to show that the ring started, so its verdict is a low bound. The guard pin is taken through two clk_ref flops like st_start.

A ring that never settles, or never returns the counting gate, is ended by a watchdog after 48 clk_ref periods (2.4 us) with st_done high and st_pass low. The watchdog also closes the ring clock gate, so the count of a slow ring that is still counting holds once st_done is high (doc/failures/selftest-count-after-watchdog.md).

## Crossings

- The end of the settle count crosses into the clk_ref domain through two flops.
- The counting gate is made in the clk_ref domain and crosses back into the divided ring clock through two flops, and its return crosses into clk_ref again. The count is read one full clk_ref period after the returned gate falls, so the bus is static.
- st_start enters the ring domain through a latch that is transparent while st_clk is low, so the gated clock has no glitch.

## Bench

The selftest bench runs the whole IP on transistors with the logic in d_cosim under Icarus. The logic is built from source by `make rtl` in the bench itself and copied into each run folder, where the deck names it by a lowercase relative path, because ngspice lowercases the deck and would not find a path with capitals. A run whose log says that the logic did not load, or that its port counts do not match, is stopped at once and gives no figure. Every adc_bridge switches at vdd/2 and every bridge delay is 10 ps, because the default 1 ns is half a ring period.

1. A binary search over the trim code in four runs from preset 1100, with the guard off, picks the code nearest 500 MHz. Each run lasts 80 ns and is timed from 60 ns, after the bias has settled.
2. The self-test then runs at that code from reset until st_done, and 2 ns past it. The count is read 1 ns after st_done rises, and must still hold at the end of the trace.

With the bench parameter guard_steps = 1 the second run has guard and st_guard high and prints its figures with the suffix _guarded. The own row selftest_guarded_pass judges that run at slow, 0.9 V, 27 C, the condition where twice the step must halt the ring.

| Figure | Meaning |
|---|---|
| code, trim_freq_mhz | code chosen by the search, and its frequency in the search run |
| count, count_guarded | st_count after st_done |
| pass, pass_guarded | st_pass after st_done |
| done_ns, done_guarded_ns | time from st_start to st_done |
| clock_mhz, clock_guarded_mhz | mean st_clk frequency from st_start to st_done |

The bench fails, and prints no count, when st_done never rises, an output stays at the bridge's unknown level, or the count moves after st_done.

## Ring-clock domain on transistors

d_cosim runs the RTL with no gate delay, and the flow times the block at 1.08 V and above, so neither shows the ring-rate logic at 0.9 V. The selftest_gates bench (benches/selftest_gates.py) runs it on the kit's transistor cells instead:

1. The stock flow's own synthesis (`make synth` with flow/config.mk) gives the gate netlist, without the clock buffers that the flow adds later.
2. The bench keeps the cells that make ring_clock, settled and prescale[1] with their fan-in cones, back to the input ports and the clk_ref registers. The clk_ref registers are cut and their outputs held at their reset level. Each kept net carries the kit's wire-load estimate for the block's area, and every cell outside the cones loads it by its Liberty pin capacitance.
3. The whole IP runs at code 15, the fastest ring of the corner, and its st_clk comes through the tap cell as in the top level. The tester finds the trim code from the self-test count, so the logic must count at every code. Reset is released at 10 ns, and st_start rises at 60 ns, once the bias has settled. The run watches 90 ns, at least 40 gated ring cycles.

| Figure | Meaning |
|---|---|
| settle_cycles | gated ring cycles from st_start until settled rises, 999 where it never does |
| divide_cycles | ring cycles in the divided-clock period farthest from 4, 999 where the divided clock has stopped |
| ring_mhz | st_clk frequency over the watched window |

The own rows selftest_gates_settle and selftest_gates_divide hold the figures to exactly 20 and 4 at ss_cold and ss_hot, and the rows with the suffix _27c at ss, 0.9 V, 27 C. A run with fewer than 40 gated ring cycles, or with settled high at st_start, prints no figure.

Extracted ring core, DAC and buffers on their schematics, logic as synthesised on the kit's cells, from `signoff sim signoff/edequa.toml selftest_gates --corner ss_cold,ss_hot` on commit 52fe662 (19 cells kept). Each run took about 88 CPU s.

| Condition | ring_mhz | settle_cycles | divide_cycles | divided clock after the ring edge |
|---|---:|---:|---:|---:|
| ss, 0.9 V, -20 C | 490.0 | 20 | 4 | 0.97 ns |
| ss, 0.9 V, 27 C | 497.1 | 20 | 4 | 0.93 ns |
| ss, 0.9 V, 85 C | 507.1 | 20 | 4 | 0.88 ns |

The last column is the delay from a rising edge of ring_clock to the rising edge of the divided clock that it makes. That path is the prescaler's register and the inverter that synthesis places after it, which drives the fourteen clock pins of the divided-clock registers and their estimated wire (39 fF). The Johnson counter's feedback takes the same path, so about 1 ns of the 2 ns period is left for the next register's setup. The gated ring clock swings from rail to rail. A one-off run of the same bench at tt, ff_cold and ff_hot with the RTL of commit 52fe662, where code 15 gives 724, 734 and 745 MHz, also gave 20 and 4.

The count register and the gate's synchronisers run on the divided clock, and the reference domain on clk_ref. The bench does not exercise them, so at 0.9 V their timing is shown only by their periods (8 ns and 50 ns) against paths that the flow times at 1.08 V, and their function in d_cosim.

## Results

Schematic, from the whole run `signoff run signoff/edequa.toml` on commit dabacac.

| Corner | code | count | pass | clock_mhz | CPU s |
|---|---:|---:|---:|---:|---:|
| tt | 3 | 100 | 1 | 500.1 | 774 |
| ss_cold | 9 | 100 | 1 | 500.4 | 471 |
| ss_hot | 7 | 101 | 1 | 504.2 | 455 |
| ff_cold | 4 | 100 | 1 | 496.4 | 908 |
| ff_hot | 4 | 99 | 1 | 492.2 | 840 |
| ss_cold at 27 C, guard on | 8 | 91 | 1 | 457.2 | 480 |

done_ns is 1130.0 in every run. The CPU time includes the four search runs.

### First run

Schematic, from `signoff sim signoff/edequa.toml selftest --corner tt` on commit 679a61b. That version ran the unguarded and the guarded self-test in one command, and the guarded run had not finished when the bench's 20 minutes ran out, so it gave no figure. The guarded run is now a run of its own, and the bench has 30 minutes.

| Run | code | count | pass | done_ns | clock_mhz | CPU s |
|---|---:|---:|---:|---:|---:|---:|
| tt, guard off | 2 | 103 | 1 | 1130.0 | 514.8 | 707 |

That version searched in 14 ns runs, which gave 503.3 MHz at code 2, while the whole sequence ran at 514.8 MHz. Those runs were timed just after the release, before the bias had settled, so they read the ring about 2% slow. The count of 103 is still inside the window, and the search now times its runs from 60 ns.

