# Self-test logic through the stock flow

The self-test logic (rtl/edequa_selftest.sv) is synthesised, placed and routed by the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2), and the routed block is then timed at the slow and the fast Liberty corner. The flow bench does both in one command and prints three figures, which the locked rows flow_setup_slack, flow_hold_slack and flow_route_violations judge.

```
make flow                                                    # into build/flow
signoff sim signoff/edequa.toml flow --corner tt --out DIR   # as CI runs it
```

The bench (benches/flow.py) runs `make finish` in $FLOW_HOME with DESIGN_CONFIG=flow/config.mk and WORK_HOME in the run folder, so nothing is written under $FLOW_HOME or the sources. It never runs `make lvs`, which fails as installed. The flow gets two threads (NUM_CORES=2). Once the flow is through, 6_final.odb is timed with the flow's SPEF in openroad, one Liberty corner in each session, with the committed flow/constraint.sdc and propagated clocks.

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup slack over both corners, data checks and max delays included |
| hold_slack_ns | worst hold slack over both corners |
| route_violations | violations left by the detailed router, from 5_route_drc.rpt, which must agree with the route metrics |

The bench prints no figure when a flow step fails, a report is missing, a line of it is not understood, a clock of the SDC is missing in the routed design, or a step runs past its time-out (25 min for the flow, 5 min for each timing run). tests/test_flow_report.py covers the parsers.

## Configuration

flow/config.mk follows the stock designs. SYNTH_HDL_FRONTEND = slang reads the SystemVerilog source through Yosys' built-in read_slang.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both corners, not one |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.05 ns | room for the 5% derate, which the flow does not apply |
| CORE_UTILIZATION, CORE_MARGIN | 35%, 20 um | about 190 cells; the stock 17.5 um margin puts the supply ring 1 um from the pins (doc/failures/flow-pin-ring-spacing.md) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the kit's Liberty limits fanout to 8, clock nets included |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, a third of the routing time |
| FILL_CELLS | sg13g2_fill_1, 2, 4 and 8 | no decap cells |
| POST_SYNTH_TCL | flow/count_clock.tcl | buffer for the divided clock, see below |

SKIP_CTS_REPAIR_TIMING and a POST_CTS_TCL are not used, because no port budget of this SDC follows the clock tree.

## Clocks

| Clock | Source | Period | Notes |
|---|---|---:|---|
| st_clk | port st_clk | 2.0 ns | ph0 after its tap cell, so the port is driven by an sg13g2_buf_1 |
| clk_ref | port clk_ref | 50.0 ns | tester reference |
| ring_clock | output of the AND gate behind the start latch | 2.0 ns | -combinational, master st_clk |
| count_clock | output of count_clock_root, the buffer after prescale[1] | 8.0 ns | divide by 4 of ring_clock |

The generated clock on the AND gate keeps OpenSTA from tracing the divided clock's latency through the start latch. A generated clock on the prescaler's own output stops the clock tree builder, so flow/count_clock.tcl inserts a buffer on the clock pins of the fourteen divided-clock registers (the settle count, settled, the gate's two synchronisers and the count) after synthesis and gives it a fixed name. The SDC creates count_clock once that buffer exists.

The ring clocks and clk_ref are asynchronous clock groups.

## Constraints

Inputs:
- st_start, st_rst_n and st_guard have no relation to either clock, and the tester changes them only while the logic is in reset or idle. Each has a max delay of one ring period (2 ns, clock latency ignored) to its first register or latch, and no hold check. Recovery at the reset pins is therefore checked against 2 ns, and removal is not checked.

Outputs:
- st_done and st_pass change on clk_ref and are read by the tester against it. Their output delay is 20% of the clk_ref period (10 ns) for setup and 0 for hold.
- st_count is launched by count_clock and has been static for at least one clk_ref period when st_done rises. It has a max delay of 40 ns from its registers to the pins (the same 80% of the period) and no hold check.

Start latch:
- OpenSTA infers no clock gating check on the AND gate once a generated clock sits on its output, so the check is written as a data check from the gate's st_clk input to its enable input. The latch output must settle before st_clk rises (setup, in the cycle in which the latch opened) and must not change before st_clk has fallen (hold, on the falling edge that opens the latch). See doc/failures/flow-gating-check.md.

Paths that are not timed, and why:
- The crossings between the ring clocks and clk_ref (settled into settled_sync, gate into gate_sync and gate_sync[1] into gate_return), which all land on two-flop synchronisers.
- The count bus into in_range in the clk_ref domain. The RTL reads it a full reference period after the returned gate has fallen, so it is static.
- The asynchronous st_start at the latch's D input. Where it arrives just before st_clk rises, the first ring clock pulse can be short. The RTL's 20-cycle settle count absorbs that cycle, and the gate opens only after the settle end has crossed two clk_ref flops.
- Hold checks on the three asynchronous inputs and on st_count.

The clock groups leave the crossings without a bound. In a one-off check on the routed block of commit 33b1a97 (same flow configuration), outside the bench, the groups were replaced by max delays of 50 ns between the domains (clock latency ignored). At slow the longest crossing path was 1.18 ns (st_count[3] through in_range to st_pass), and settled and gate reached their first synchroniser flops in 0.36 ns and 0.33 ns.

## Corners and derate

Each corner is timed in its own openroad session with one Liberty file loaded, so generated clock latencies do not mix corners. Both sessions read the same SPEF from the flow's OpenRCX extraction, which has one (nominal) RC corner for this kit. A derate of 0.95 early and 1.05 late is set on cell and net delays, on clock and data paths alike.

## Results

Routed layout with the flow's extracted parasitics, from `signoff sim signoff/edequa.toml flow --corner tt --out build/scratch/flowB` on commit 52fe662.

| Corner | Setup slack | Worst setup path | Hold slack | Worst hold path |
|---|---:|---|---:|---|
| slow, 1.08 V, 125 C | 0.692 ns | start latch to the AND gate (gating setup) | 0.280 ns | start latch to the AND gate (gating hold) |
| fast, 1.32 V, -40 C | 0.868 ns | start latch to the AND gate (gating setup) | 0.118 ns | start latch to the AND gate (gating hold) |

Only the prescaler's two registers run on the 2 ns ring clock. Their worst path is prescale[1] through an inverter to prescale[0], 0.36 ns of data path with 1.415 ns of slack at slow. The reset recovery paths have 0.893 ns of slack against their 2 ns bound at slow.

| Quantity | Value |
|---|---|
| route violations | 0 |
| cells (without fill) | 195, of which 42 sequential and 15 clock buffers |
| cell area | 3,487 um2 |
| die | 134.2 um x 134.2 um, core 8,491 um2 |
| slew, capacitance and fanout violations | none at either corner |
| CPU time of the bench | 84 s for the flow and both timing runs |

## What the flow does not cover

- The kit has no Liberty below 1.08 V, so the flow signs off no timing at 0.9 V. There the ring-clock domain (clock gate, prescaler and settle count) is shown on the kit's transistor cells at ss, -20, 27 and 85 C by the selftest_gates bench (doc/selftest.md). The count and the reference domain, on 8 ns and 50 ns periods, are shown at 0.9 V only as functional in d_cosim.
- There is no typical corner and no RC corner. Both Liberty corners use the nominal extraction, and the 5% net derate stands in for RC spread.
- The GDS is not compared by LVS, and the bench judges only the router's own DRC count. The flow's `make drc` (the platform's minimal KLayout deck) was run once by hand on the GDS of `make flow` with this configuration. It reported 15 items, all density rules (AFil, GFil, Metal1 to Metal5 and their fill rules, TopMetal1 and TopMetal2), each marking the whole die, because the block has no metal fill. Density is judged on the chip that holds the IP.
- The flow does not time the logic against the analog ring. st_clk is taken as an ideal 500 MHz clock behind an sg13g2_buf_1, with no jitter or duty-cycle error.
