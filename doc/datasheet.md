# Edequa datasheet

Edequa is a four-phase 500 MHz clock generator in IHP SG13G2, for the quadrature sampler of a wake-up receiver. It runs from one supply of 0.9 to 1.32 V, so it can follow a sagging cell, and it is built on sg13_lv devices only.

An even ring of four current-starved inverters is held in quadrature by two cross-coupled latches. A 4-bit DAC sets the starving current from a 10 uA reference, and four phase buffers drive 20 fF of sampler gate each. The latches are sized by static-noise-margin design so that the ring leaves every static state at the five corners of the operating conditions (tt, and ss and ff at both temperature ends). A guard pin and a pullup_weak pin shift the latch strength by fixed steps, and an on-chip self-test counts ring cycles against a 20 MHz reference, so a tester can screen each part for its start-up margin.

## Block diagram

```
   iref  trim[3:0]
     |      |
  +--v------v--+  pbias, nbias   +----------------------------+  n3,n2,n1,n4   4 x phase_buffer   ph0 ph90 ph180 ph270
  |  bias_dac  |---------------->|  ring_core                 |--------------->  (20 fF each)  ------> sampler
  +------------+                 |  4 ipi_inverter            |                      |
  preset[4:1], nodeset --------->|  2 cross_latch, guard legs |                4 x sg13g2_buf_1 (one live)
  guard, guard2, pullup_weak --->+----------------------------+                      | st_clk
                                                                   clk_ref -> edequa_selftest -> st_count[7:0], st_done, st_pass
```

| Block | Contents |
|---|---|
| ring_core | four ipi_inverter stages and two cross_latch cells with their guard legs, drawn and extracted |
| bias_dac | reference mirror, 14 fixed units and binary legs of 1, 2, 4 and 8 units, pbias and nbias diodes |
| phase_buffer | two inverters, one on each ring node, so every node sees the same load |
| tap cells | one sg13g2_buf_1 on every phase; the one on ph0 gives st_clk |
| edequa_selftest | synthesisable self-test counter (rtl/edequa_selftest.sv) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.32 V |
| iref | input | reference current, 10 uA into the IP |
| trim0 to trim3 | input | DAC code, trim0 is the least significant bit |
| preset1 to preset4 | input | level of n1 to n4 while nodeset is low |
| nodeset | input | low presets the ring, high runs it |
| guard | input | adds one guard step to both latches |
| guard2 | input | adds a second step, for characterisation of the screen |
| pullup_weak | input | removes a fixed part of both latch pull-ups, for the pull-up screen |
| ph0, ph90, ph180, ph270 | output | buffered phases, timed on their rising edges |
| st_clk | output | ph0 after its tap cell, to the self-test |
| clk_ref | input (logic) | 20 MHz self-test reference |
| st_start, st_rst_n, st_guard | input (logic) | self-test start, reset (active low), guarded verdict (tied to guard by the tester) |
| st_count[7:0], st_done, st_pass | output (logic) | self-test count, done and verdict |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---:|---:|---:|---|
| Supply vdd | 0.9 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current iref | | 10 | | uA |
| Self-test reference clk_ref | | 20 | | MHz |
| Load on each phase | | 20 | | fF of sampler switch gate, plus one sg13g2_buf_1 |

The 5% window holds at the supply and temperature at which the code is found. At a fixed code the frequency follows the supply and temperature and leaves the window over the operating range, so the code must be found again when they move, for example from the self-test count. At 1.2 V, tt, 27 C the code that gives 500 MHz is 5 (trim_default).

## Electrical characteristics

Every figure below names its netlist: extracted means ring_core as extracted from its layout, with the DAC, buffers and tap cells on their schematics. Schematic means every block on its schematic. Model means the Python model (model/edequa_model.py). Every row comes from the CI run of commit 1034531 (`.ci/run` on a fresh clone with an empty HOME, SIGNOFF OPEN for the IP, SIGNOFF PASS for the drawn core, exit code 0). The limits are the specification's. The corner is where the worst figure was found.

| Parameter | Limit | Figure | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| Start from all 16 preset states, tt | 16 | 16 | tt | extracted | met |
| Start from all 16 preset states, every corner | 16 | 16 at every corner | | extracted | met |
| Cycles to full swing from the worst preset, 0.9 V, slow | at most 20 | 4.13 | ss_cold | extracted | met |
| Start at 0.8 V, ss, -20 C (stretch) | 16 | no figure, no code runs | ss_cold, 0.8 V | extracted | not met, stretch |
| Frequency error at the best trim code | at most 5% | 2.02% (code 15) | ss_cold | extracted | met |
| Power at 500 MHz with buffers and loads, tt | at most 600 uW | 592.7 uW (code 5) | tt | extracted | met |
| Untrimmed quadrature error, 12 mismatch samples, every corner | at most 3 deg | 3.61 deg | ff_cold | extracted | not met |
| Untrimmed quadrature error (stretch) | at most 1 deg | 3.61 deg | ff_cold | extracted | not met, stretch |
| SNM margin sigma over mean, 0.9 V slow | at most 0.2 | 0.189 over the row's 30 samples; 0.227 (ss_cold) and 0.194 (ss_hot) over 200 samples | ss_cold | schematic | not met at ss_cold over 200 samples |
| SNM margin, worst of 30 samples, 0.9 V slow | at least 0 mV | 23.3 mV | ss_cold | schematic | met |
| Start with one guard step, every corner | 16 | 16 at every corner | | extracted | met |
| States that start with two guard steps, ss, 0.9 V, 27 C | 0 | 0 | ss_cold, 27 C | extracted | met |
| Self-test count at the best code, every corner | 95 to 105 | 98 to 102 | tt (102) | extracted, logic in d_cosim | met |
| Model frequency against the transistors, every corner | at most 8% | 3.40% (model 393.5 MHz, ring 407.3 MHz at code 5) | ss_cold | model against extracted | met |
| Failed checks of the self-checking logic bench | 0 | 0 of 67 cases | | RTL in Icarus | met |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus | met |
| Worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.692 ns | slow Liberty | routed self-test | met |
| Worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.118 ns | fast Liberty | routed self-test | met |
| Detailed-route violations | 0 | 0 | | routed self-test | met |

The rows below are the project's own. They bound the guard and pull-up steps on both sides and hold the figures that the rows above rest on.

| Parameter | Limit | Figure | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| SNM margin, nominal, every corner | at least 0 mV | 35.0 mV | ss_hot | schematic | met |
| One guard step, pull-down added, in inverter currents | 0.45 to 0.75 | 0.590 to 0.615 | | schematic | met |
| One guard step, pull-up added, in inverter currents | 0.28 to 0.52 | 0.359 to 0.417 | | schematic | met |
| One guard step, RSNM(L) shift | 50 to 200 mV | 72.9 to 140.5 mV | | schematic | met |
| Start with one guard step, ss, 0.9 V, 27 C | 16 | 16 | ss_cold, 27 C | extracted | met |
| States held halted with two guard steps, ss, 0.9 V, 27 C | 16 | 16 | ss_cold, 27 C | extracted | met |
| Peak drop across an inverter's enables, 12 samples, every corner | at most 20 mV | 18.3 mV | ss_hot | extracted | met |
| Phase buffer delay sigma, 12 samples, 0.9 V slow | at most 1.5 ps | 2.43 ps | ss_cold | schematic | not met |
| Cycles to full swing, node noise at 0, 0.3 and 3 times its estimate | at most 20 | 22.56 (no noise) | ss_cold | extracted | not met |
| Guarded self-test verdict, ss, 0.9 V, 27 C | pass | pass | ss_cold, 27 C | extracted, logic in d_cosim | met |
| Self-test settle, gated ring cycles, code 15, ss, 0.9 V, -20, 27 and 85 C | 20 | 20 | | extracted, logic as synthesised on the kit's cells | met |
| Ring cycles in each divided-clock period, same conditions | 4 | 4 | | extracted, logic as synthesised on the kit's cells | met |
| Start with pullup_weak high, every corner | 16 | 16 at every corner | | extracted | met |
| pullup_weak, pull-up removed, in inverter currents | 0.1 to 0.7 | 0.147 to 0.509 | | schematic | met |
| pullup_weak, RSNM(L) shift, slow | 22 to 60 mV | 26.4 to 41.8 mV | | schematic | met |
| pullup_weak, RSNM(L) shift, tt and fast | 45 to 250 mV | 69.5 to 152.2 mV | | schematic | met |
| Twice the pullup_weak step, RSNM(L), slow | -1000 to 0 mV | -900 mV | | schematic | met |

Over 200 mismatch samples, outside CI, the quadrature error has a sigma of 1.01 deg at ss_cold and 0.91 deg at ss_hot (doc/monte_carlo_quadrature.md), and the SNM margin a sigma over mean of 0.227 and 0.194 (doc/monte_carlo.md, schematic). The second is above the 0.2 of the 30-sample row and stands on the pending list as snm_margin_sigma_200.

Rows that are not met stand on the project's pending list (signoff/pending) with their figures and reasons, and the release is not cut while they do.

## Typical characteristics

![Frequency against code](frequency_code.png)

Frequency against trim code at every corner, extracted core, from the runs of `make datasheet` on commit 69a2be8 (cells, layout and benches of d87eddc; the plot script landed in 204875b). The dots are the trim bench's sweep (1 to 14 ns after release), the rings the settled runs (60 to 80 ns) around the best code, and the dashed lines the model from its committed tables (model/tables/, `make model_records`). The ring speeds up by 2 to 4% while the bias settles.

![Start-up from every preset](startup_presets.png)

Cycles from release to full swing for every preset state at 0.9 V, ss, -20 C, with the seeded node noise at its estimate and with none, extracted core, from the same run. Without noise the symmetric preset 1111 leaves its tie on the ring's own asymmetry alone and takes over 20 cycles.

![Phases at ss_cold](phases_ss_cold.png)

Ring nodes and buffered phases at 0.9 V, ss, -20 C, nominal devices, extracted core (quadrature bench, same run). Each phase is high for about 70% of the period at this corner, because only the rising edge is timed.

![Quadrature error over 200 samples](quadrature_mc.png)

Quadrature error over 200 mismatch samples at 0.9 V slow, both temperature ends, extracted core (doc/monte_carlo_quadrature.md).

![Design margin diagram](margin_diagram.png)

Design margin diagram of the SNM stage over latch and inverter widths, with the oscillation region from full-ring runs laid over it, schematic (doc/margin_diagram.md).

## Model

The Python model (model/edequa_model.py, doc/model.md) gives f = 1/(4 td(I(code))) from the DAC bench's current against code and the stage bench's delay against current. The stage bench runs one drawn stage with its latch partner on delayed copies of its own outputs, so the stage sees the edge that it makes in the ring. Against the extracted ring at code 5 the model is within 1.0 to 3.4% at every corner (row above). It follows the unsettled sweep closely and reads the settled ring 1 to 3% slow (frequency plot above).

From 200 mismatch samples of the stage bench at each slow corner, the model gives a quadrature error of 3.34 deg mean and 1.46 deg sigma at ss_cold and 2.40 and 1.05 deg at ss_hot, against 2.09 and 1.01 deg, and 1.79 and 0.91 deg, from 200 samples of the quadrature bench on the extracted ring (model/records.md). The model reads 1.2 to 1.6 times high, and the cause was not found. No row uses this figure. From 200 samples of the SNM margin (schematic), the model gives a start-up probability of 1 - 5.3e-6 at ss_cold and 1 - 1.2e-7 at ss_hot (model/records.md), from the normal tail alone.

## Trim table

Frequency in MHz against code, extracted core, from the runs of `make datasheet` on commit 69a2be8 (cells, layout and benches of d87eddc; the plot script landed in 204875b) (the table is printed by benches/datasheet.py). Each column is the trim bench's sweep at that corner, and the settled frequency (60 to 80 ns) is in parentheses where it was run.

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---:|---:|---:|---:|---:|---:|
| 0 | 379.9 | 326.4 | 357.9 | 356.2 | 355.4 |
| 1 | 404.9 | 341.8 | 373.3 | 381.8 | 382.1 |
| 2 | 429.2 | 352.4 | 387.5 | 407.3 | 408.6 |
| 3 | 453.4 | 366.1 | 400.8 | 432.7 | 435.1 |
| 4 | 476.4 (484.8) | 378.2 | 412.7 | 456.9 (465.2) | 460.8 (466.4) |
| 5 | 500.2 (508.8) | 390.3 | 424.3 | 482.4 (490.8) | 487.2 (493.1) |
| 6 | 523.2 (532.3) | 401.5 | 434.9 | 507.1 (516.1) | 513.2 (519.5) |
| 7 | 546.1 | 412.2 | 444.9 | 531.9 (541.3) | 539.2 |
| 8 | 566.2 | 420.6 | 453.0 | 553.5 | 562.7 |
| 9 | 588.5 | 430.7 | 461.7 | 578.4 | 588.3 |
| 10 | 610.1 | 439.5 | 469.8 | 602.6 | 613.5 |
| 11 | 631.6 | 447.8 | 477.3 | 626.8 | 638.8 |
| 12 | 652.3 | 455.4 | 484.2 | 650.4 | 663.1 |
| 13 | 672.8 | 462.8 | 490.8 (495.3) | 674.0 | 687.6 |
| 14 | 692.9 | 469.7 (483.7) | 496.9 (501.4) | 697.5 | 711.7 |
| 15 | 712.6 | 476.2 (489.9) | 502.9 (507.0) | 721.2 | 735.7 |

| Corner | Code for 500 MHz | Settled frequency | Power |
|---|---:|---:|---:|
| tt, 1.2 V, 27 C | 5 | 508.8 MHz | 592.7 uW |
| ss, 0.9 V, -20 C | 15 | 489.9 MHz | 272.3 uW |
| ss, 0.9 V, 85 C | 14 | 501.4 MHz | 285.3 uW |
| ff, 1.32 V, -20 C | 5 | 490.8 MHz | 807.8 uW |
| ff, 1.32 V, 85 C | 5 | 493.1 MHz | 859.1 uW |

## Production screen

The tester screens each part at its trim code in three steps. st_rst_n is pulsed low before every self-test run, because after st_done the logic holds its result and ignores st_start until it is reset.

1. Guard, guard2 and pullup_weak low. The ring is preset, released and the self-test run. The part passes at 95 to 105 counts (475 to 525 MHz).
2. Guard and st_guard high. The latches are one guard step stronger, and the part passes when the ring runs above 40 MHz (8 counts). Twice the step halts the ring at ss, 0.9 V, 27 C, so a part whose write margin is under one step fails here.
3. pullup_weak and st_guard high, guard low. Both latch pull-ups lose a fixed part, and the tester presets 1010 and then 0101 and runs the self-test from each. The part passes when the ring runs (8 counts or more). Twice this step leaves no 1010 or 0101 start at 0.9 V slow.

| Step | Pins | Verdict | Healthy part |
|---|---|---|---|
| 1 | all low | st_pass at 95 to 105 counts | 98 to 102 counts at every corner (extracted) |
| 2 | guard, st_guard | st_pass at 8 counts or more | starts from all 16 presets at every corner; guarded self-test passes at ss, 0.9 V, 27 C (extracted) |
| 3 | pullup_weak, st_guard | st_pass at 8 counts or more, from 1010 and from 0101 | starts from all 16 presets at every corner (extracted) |

Steps 2 and 3 are shown on transistors by the guard and start-up benches, which start all 16 presets with the step on. The self-test verdict with the guard on was run on transistors at ss, 0.9 V, 27 C. The verdict with pullup_weak high was not run with the self-test on transistors, since it is the same guarded bound on a running ring.

## Self-test logic

After st_start the logic waits 20 ring cycles and then counts st_clk divided by 4 over 16 periods of clk_ref, so a part at 500 MHz counts 100. The count saturates at 255, and a watchdog ends a stopped ring's run after 48 clk_ref periods with st_done high and st_pass low. The prescaler's clock is gated by st_start, so the self-test draws no power in mission mode. Only the clock gate and the prescaler, a two-stage Johnson counter, run at the ring rate. The settle count runs on the divided clock and the rest on clk_ref. The sequence is in doc/selftest.md.

The logic is signed off by the kit's stock OpenROAD flow (flow/, doc/flow.md) with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5% derate, st_clk at 500 MHz and clk_ref at 20 MHz as asynchronous clocks. In the run of commit 52fe662 the routed block holds 3,487 um2 of cells at 41% utilisation.

| Figure | Slow Liberty | Fast Liberty |
|---|---:|---:|
| worst setup slack | 0.692 ns | 0.868 ns |
| worst hold slack | 0.280 ns | 0.118 ns |
| detailed-route violations | 0 | |

The slacks of both corners are from `signoff sim signoff/edequa.toml flow` on commit 52fe662. The kit has no Liberty below 1.08 V, so at 0.9 V the flow signs off nothing. There the ring-clock domain, synthesised by the flow and simulated on the kit's transistor cells with the IP at code 15 driving st_clk, settles after exactly 20 gated ring cycles and divides by exactly 4 at ss with -20, 27 and 85 C (490.0 to 507.1 MHz, selftest_gates bench on commit 52fe662). The count and the reference domain run on 8 ns and 50 ns periods and are shown at 0.9 V only in d_cosim, where the RTL runs with the transistor ring at every corner (self-test rows). The self-checking logic bench (doc/logic.md) drives the RTL in Icarus from a behavioural ring at the model's frequency and passes all 67 of its cases, and the reset test finds no unknown output.

## Jitter

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the jitter is an estimate. One stage is held at its crossing (its node and the opposite latch node at vdd/2, its input at the rail that its edge leaves), and `.noise` gives the noise current that its devices and the latch half put into the node (benches/jitter.sp). The noise charge collected over one stage delay (a quarter of the 2 ns period) moves the edge by that charge over the charging current, and four independent edges make one period.

| Figure | tt, 1.2 V, 27 C, code 5 | ss, 0.9 V, -20 C, code 15 |
|---|---:|---:|
| charging current at the crossing | 143.3 uA | 84.7 uA |
| noise current density at 1 GHz | 5.27 pA/rtHz | 3.18 pA/rtHz |
| flicker corner | 79 MHz | 40 MHz |
| rms jitter of one edge | 0.58 ps | 0.59 ps |
| rms period jitter | 1.16 ps | 1.19 ps |

The figures are from `make datasheet` (benches/jitter.sp with measure/jitter.py), stage and DAC on their schematics. The white density at 1 GHz is used, so the flicker noise below its corner, which adds to the jitter accumulated over many periods, is not in the period figure. The DAC's noise reaches every stage at once and is counted here as if it were independent at each edge.

## Layout

![ring_core layout](ring_core_layout.png)

ring_core is drawn by layout/ring_core.py as four identical stage tiles in a folded two-by-two array, mirrored about the array's axes, with a ring of dummies around it. It measures 164.1 x 130.2 um (21363 um2). The kit's DRC deck reports no error and LVS matches the schematic (SIGNOFF PASS of signoff/ring_core.toml in the same CI run). Each ring node carries 12.5 fF of extracted wiring, equal within 0.074% on the four nodes (doc/layout.md). The DAC, the buffers and the tap cells are not drawn.

## Not covered

- The DAC, phase buffers and tap cells are simulated on their schematics. Only ring_core is drawn and extracted.
- There is no feedback amplifier or self-biased block in this IP, so no stability or start-up row of that kind applies. The ring's own start-up is covered by the preset rows above.
- The kit has no Liberty below 1.08 V, so the self-test logic is signed off by the OpenROAD flow at 1.08 V and above only. At 0.9 V the ring-clock domain is shown on the kit's transistor cells at ss, -20, 27 and 85 C, unplaced, with the kit's wire-load estimate and no clock tree. The count and the reference domain are shown there only as functional in d_cosim.
- Skewed process corners (fs, sf) are not characterised. At fs, 0.9 V, 85 C, code 15, some mismatch samples of the extracted ring were seen to stay latched from preset 1010 to the end of the run.
- The jitter figure is an estimate from `.noise`, as above, and not a periodic noise analysis.
- Only the rising phase edge is timed. A sampler that needs both edges is not served (pending item phase_falling_edge).
- The stretch row for start-up at 0.8 V prints no figure, because no trim code runs at 0.8 V, ss, -20 C.
