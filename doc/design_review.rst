Design review
=============

The plan was reviewed before design work by reading and hand calculation, and by exploratory runs on a representative sizing outside the project. A second pass read the plan against the specification again and reported three more cases. Each case below held for the plan. The table keeps the failing case, its severity, the fix and the test or run that covers it. Where the cover is not built yet, the part is named and the item stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - serious
     - Latch and inverters starved from one bias make every static fight one of two starved currents. A symmetric latch leaves a band of a few percent around a ratio of 1, which closes at 1.32 V, ff.
     - Asymmetric latch. The ring starts where WSNM and one RSNM are positive. The margin is the distance to the nearest diagram boundary. Lp/In was raised from about 1.4 to about 2.3 at tt after RSNM(L) vanished at 0.9 V slow with code 15 (doc/failures/latch-pullup-ss.md).
     - snm bench at all five corners (own row snm_margin_all_corners). The design margin diagram with the full-ring overlay is not built yet.
   * - DR-2
     - serious
     - A largest-square SNM is never negative, so a closed eye prints 0 mV and passes.
     - Every SNM is signed.
     - Known-answer tests of measure/snm.py on open, closed, surviving-write and swapped curves (tests/test_measure_snm.py). The planted copy with one latch leg removed is not built yet.
   * - DR-3
     - serious
     - The quadrature budget left out the trip-point mismatch of the devices that decide a crossing.
     - First buffer stage about 1 um2, switches about 1 um2 per stage, node 60 to 85 fF. The first cut missed both rows, so the spacings' sensitivity to each deciding device was measured and the buffers now invert the complementary node, which times every rising phase on a falling ring edge and a pmos input (doc/quadrature_mismatch.md). Both rows are still missed (doc/failures/phase-buffer-sigma.md, doc/failures/quadrature-mismatch.md).
     - phase_buffer bench with 12 samples (own row phase_buffer_delay_sigma) and the quadrature rows with 12 samples at every corner, and 60 samples at ss_cold.
   * - DR-4
     - serious
     - The drain charge of a large starving device between rail and switch escapes current control.
     - The plan put the starving device next to the output. That placement swung the device's gate-source charge every edge and capped the ring near 400 MHz (doc/failures/starving-device-position.md), so the starving devices now sit at the rails and the switches at the output.
     - trim bench prints f15_over_f0 at every corner.
   * - DR-5
     - serious
     - The current needed for 500 MHz is not C V / t, so a tt-centred code leaves the slow corner at the top of the range.
     - The mirror ratio is set from measured currents at every corner.
     - trim bench at all five corners and at ss, 0.9 V, -20 C with 0.8 V (doc/trim.md).
   * - DR-6
     - serious
     - The self-test can end after a 1 us run, and a count read without st_done can pass while 6.7% short.
     - Two-flop crossings both ways. The bench runs until st_done and prints no count without it.
     - selftest bench prints done_ns at every corner. The logic bench with swept clk_ref phase is not built yet.
   * - DR-7
     - serious
     - guard_twice_halts passes on a dead ring, which starts no state.
     - Every state is classified as started or halted, and a state that is neither voids the run.
     - measure/startup.py with its tests; own rows guard_start_ss_27c and guard_twice_halted_states. The planted copy with iref open is not built yet.
   * - DR-8
     - minor
     - Tiles placed by translation give unequal ring wires.
     - Tiles mirrored on a square outline.
     - Layout not built yet.
   * - DR-9
     - minor
     - The CI load was estimated near 24 minutes on 8 cores before faults, extraction and the flow.
     - Table of measured CPU seconds, early stop of each preset run, binary trim search.
     - doc/cpu.md
   * - DR-10
     - serious
     - One fixed guard step may not both start at ff_cold and halt with two steps at ss, 27 C.
     - The first cut's step did not fit (WSNM margin 1.72 steps at ff_cold, above 4 at ss with 27 C). Whole guard legs with their own switches, see R3-1.
     - guard rows at every corner and at ss_cold with 27 C, and the one-step rows on the SNM stage (doc/guard_step.md).
   * - DR-11
     - serious
     - adc_bridge defaults pass an unknown level that Icarus takes as an extra edge.
     - in_low = in_high = vdd/2 on every adc_bridge.
     - tests/test_selftest_cosim.py feeds ideal 500 MHz and 20 MHz sources through the bridges and counts exactly 100 at 0.9 V and 1.32 V.
   * - DR-12
     - serious
     - The symmetric presets 0000, 1111, 1010 and 0101 leave on noise alone, so the injected level decides the start-up row.
     - Node noise from 4kT gamma gm over the trrandom step, recorded at 0, 0.3, 1 and 3 times that level.
     - startup bench at ss_cold and ss_hot with noise_scale 0, 0.3, 1 and 3 (own row startup_cycles_noise).
   * - DR-13
     - serious
     - Frequency is not proportional to current near a latch fight, so one code step can exceed 10%.
     - The trim bench prints the largest step between adjacent codes.
     - trim bench at all five corners.
   * - DR-14
     - medium
     - A quadrature run at a fixed code measures another operating point.
     - Every ring bench finds its own code by a binary search in its .control block.
     - benches/trim_search.inc in the startup, guard and quadrature benches. Its 14 ns runs read the ring about 2% slow before the bias settles, so these benches can run one code above the trim bench's choice, 2 to 4% above 500 MHz (doc/trim.md).
   * - DR-15
     - medium
     - A narrow series enable capped the ring near 350 MHz at ss, 0.9 V, -20 C.
     - Enables wide enough to drop under 20 mV at the edge (18 um P, 8 um N), copied into the bias diodes at the same width ratio.
     - The quadrature bench prints the peak enable drop of stage 1 (own row enable_drop, 12 samples at every corner), and the trim bench runs at ss_cold.
   * - DR-16
     - medium
     - A stage's delay depends on its input edge, so a model built on an arbitrary edge passes by chance.
     - The stage bench drives the stage with a copy of its own output.
     - The stage bench runs the drawn stage 1 and its latch partner on delayed copies of their own outputs until the loop runs at four line delays (benches/stage.py). The model bench holds the model to the extracted ring at every corner (row model_frequency, doc/model.md).
   * - DR-17
     - minor
     - Swing judged on the buffered phases hides a weak ring, and the prescaler would draw power in mission mode.
     - Swing on n1 to n4, order on the phases; prescaler clock gated by st_start.
     - startup bench prints min_swing_pct from the ring nodes. The logic bench watches dut.prescale and dut.ring_clock with st_start low, after reset and after a run (doc/logic.md).
   * - R2-1
     - serious
     - With the guard step on, the ring runs slower and a healthy part counts well below 95, so the self-test fails it.
     - A separate verdict for guarded runs, selected by st_guard.
     - selftest bench with guard_steps = 1 prints pass_guarded at ss_cold with 27 C (own row selftest_guarded_pass), and tests/test_selftest_rtl.py checks the guarded bound at 6 to 10 counts and the stopped ring.
   * - R2-2
     - serious
     - The guard legs strengthen the latch pull-up too, so a part whose Lp > In margin has gone still starts from 1010 and 0101 at test.
     - A second test mode that weakens the latch pull-up by a fixed step, with the 1010 and 0101 starts screened in it.
     - Not built yet (signoff/pending: screen_pullup_mode).
   * - R2-3
     - serious
     - The power budget left out the latch fight, which alone could pass 600 uW with Ln/Ip = 0.7.
     - Ln/Ip lowered to about 0.2 and the guard step resized with it (doc/failures/latch-ratio-power.md).
     - trim bench power_uw at tt: 545.1 uW at code 3 (whole signoff run on commit dabacac, schematic).
   * - R3-1
     - serious
     - At 0.9 V slow the latch is written from the In side. The pull-up switch is in triode, carries less than In, and every guard pull-up leg joins behind it, so no fixed step fits both guard rows.
     - Each guard leg is a whole parallel leg with its own switch, gated by a static copy of the other node. Sized from the SNM stage so that one step is about 0.6 inverter currents of pull-down and 0.4 of pull-up at every corner.
     - The write probe on the snm deck, with each device's region (doc/write_probe.md). guard rows at every corner and at ss_cold with 27 C (doc/guard_step.md). The design margin diagram (doc/margin_diagram.md).
   * - R3-2
     - serious
     - make demo on a fresh clone stops at a missing Python package.
     - requirements.txt, installed by the python-packages prerequisite of make check, make demo and make signoff. .ci/run runs make demo.
     - .ci/run on a fresh clone with an empty HOME.
   * - R3-3
     - serious
     - The whole CI run took 13,256 CPU s, past CI's limit on a small host.
     - A budget of 8,000 CPU s for this issue. Shorter windows and tolerances only where the figures are shown not to move (doc/cpu.md), 5 mV SNM sweeps, a 15 ps step cap in the self-test's d_cosim run.
     - doc/cpu.md from one measured whole run. The extracted core makes every ring bench slower, and the budget is not met (see doc/cpu.md).
   * - R3-4
     - serious
     - Quadrature is 5.95 deg worst of 60 samples, and the buffer's delay sigma is 3.99 ps.
     - A node capacitance budget from the ss_cold trim headroom, a sensitivity split per device group, and a buffer without a tail current.
     - quadrature rows, phase_buffer_delay_sigma and the sensitivity table (doc/quadrature_mismatch.md).
   * - R3-5
     - serious
     - Two steps sit close past the WSNM boundary, so a halted ring holds ratioed levels that a rail band classifies as neither.
     - A halt is static nodes, each latch pair split by at least half the supply across vdd/2, bias current flowing and no phase edges. The held levels are printed.
     - tests/test_measure_startup.py with a ratioed halt, a dead ring and a creeping one. The guard bench at ss_cold with 27 C and two steps classifies all 16 states as halted, holding 0.134 V and 0.741 V.
   * - R3-6
     - serious
     - With the guard legs' gates tied to guard2, one step does nothing and every one-step row passes.
     - Own rows on the SNM stage at every corner bound the step from both sides: its pull-down and pull-up currents in units of the inverter current, and the RSNM(L) shift. The same for pullup_weak.
     - Rows guard_step_pulldown, guard_step_pullup, guard_step_rsnm_l, weak_step_pullup, weak_step_rsnm_l_slow and weak_step_rsnm_l_fast. The planted fault tests/faults/guard_legs_on_guard2.patch is aimed at guard_step_pulldown.
   * - R3-7
     - medium
     - The ring benches' 14 ns search runs read the ring about 2% slow, so startup and quadrature may run one code above the trim bench's choice.
     - Searched code compared with the trim bench's at every corner. They agree at four corners. At ss_cold the search lands at code 15 against 12, and the quadrature and start-up figures were run at both codes: the ones that move are worse at the searched code, so the rows are judged on the safe side. The search was not made to time the settled ring, which would cost about 1,200 CPU s in CI.
     - doc/trim.md (schematic, cells of commit 429ead2).

The change of the guard legs and the pull-up screen was reviewed by reading the proposed cells and their SNM-stage runs before the cells were committed. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - G-1
     - serious
     - A missing pull-down half of the guard step passes every row, since RSNM(H) and WSNM saturate with one step.
     - Step currents measured on the SNM stage with n1 at vdd/2 and n3 at a rail, bounded on both sides in units of the inverter current.
     - Rows guard_step_pulldown and guard_step_pullup at every corner.
   * - G-2
     - serious
     - At ss with code 15 one step already went past the Ip side of the write (RSNM(H) positive with one step).
     - Guard pull-down legs sized so that one step leaves Ln below Ip. With one step RSNM(H) reads -vdd at every corner and code.
     - snm bench with guard_steps 1 at every corner (doc/guard_step.md).
   * - G-3
     - medium
     - A guard leg could fight the preset drivers while the presets are applied.
     - guard_control takes each guard pin with nodeset, so no leg is enabled while the presets hold the nodes.
     - guard bench from all 16 presets at every corner with one step.
   * - G-4
     - serious
     - Twice the pullup_weak step did not stop every code at a named condition, so the row showing that the step screens could not be written.
     - The removable part was raised to 9 um of the 28 um pull-up.
     - Row weak_twice_rsnm_l: RSNM(L) -900 mV at every code at ss_cold and ss_hot.
   * - G-5
     - medium
     - Nothing showed that a healthy part passes the pull-up screen at every corner.
     - A start-up row with pullup_weak high at every corner.
     - Row weak_start.
   * - G-6
     - medium
     - A gating inverter driven by the ring node toggles in mission mode and costs power.
     - The gate copy is inb = NAND(in, any), which rests high while no guard pin is high.
     - trim bench power_uw at tt.
   * - G-7
     - minor
     - The latch grew from about 112 to about 184 devices in ring_core, which costs CPU in every ring bench.
     - Recorded in the CPU table.
     - doc/cpu.md.
   * - G-8
     - minor
     - An undersized pullup_weak enable would drop part of the supply and make the step depend on the enable.
     - The enable is 1.17 times the removable part's width, the pbias diode's enable ratio.
     - cells/cross_latch.spice; the write probe shows it at 7 to 9 mV.

The buffer form of this issue (three inverters on the complementary ring node, and the pbias diode 7% narrower) was reviewed by reading cells/phase_buffer.spice, cells/bias_dac.spice, cells/edequa.spice and the quadrature note before the branch was merged. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - B-1
     - medium
     - Only the rising phase edges are sized for timing. The falling output edge takes about 740 ps at ss_cold against 340 ps for the rising one, so each phase is high for about 70% of the period, and a sampler that used the falling edge or needed non-overlapping phases would see it.
     - None in this issue. The property is stated in the README's ports, and no row times the falling edges.
     - Listed on signoff/pending as phase_falling_edge.
   * - B-2
     - minor
     - The narrower pbias diode raises every starved current by 7%, so power and every ratio move together.
     - The ratios are unchanged by construction. Power was rechecked.
     - trim bench power_uw at tt: 579.7 uW (schematic, doc/quadrature_mismatch.md).
   * - B-3
     - minor
     - The buffer input adds to the ring node, whose budget the sizing set at 56 fF of which the buffer takes 15 fF, and the drawn wiring was not in that budget.
     - The layout's wiring is cut separately (doc/layout.md).
     - trim bench at ss_cold on the extracted core.

Two changes after the third layout were reviewed by reading cells/bias_dac.spice and layout/reduce.py with its tests before they were committed: the DAC's off units switched off instead of steered, and the ring benches' netlist reduced from Magic's extraction. Their findings:

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D-1
     - minor
     - A unit that is switched off lets its sink node fall to vss. When its bit rises during operation, that node recharges from the pbias diode, and the bias steps for some nanoseconds before it settles.
     - None. No row trims a running ring.
     - A live trim step was not rerun with the switched units.
   * - D-2
     - medium
     - The first reduction also merged the fingers of each device. Given as one device with ng, the merged fingers read 0.8 fF less drain capacitance than the same fingers apart (8 um nmos, tt), because PSP splits a multi-finger perimeter by its own rule, and the ring ran 3.9% fast against Magic's full netlist.
     - Merging was dropped (D-3).
     - The quadrature deck at ff_cold, code 10, nominal devices: 487.282 MHz on Magic's full netlist and on the netlist without dummies.
   * - D-3
     - major
     - Merged with m instead, the fingers matched Magic's netlist with nominal devices (487.288 MHz in the same run), but the kit draws a width and length offset of fixed size for every instance. One instance for all fingers keeps that offset whole, where the fingers apart average it, so the mismatch of every multi-finger device grew. The quadrature error at ss_cold rose to 4.73 deg worst of 12 samples, 5 of them over 3 deg.
     - The reduction drops the shorted dummies only, and every finger stays its own instance as Magic wrote it.
     - tests/test_layout_reduce.py; quadrature at ss_cold, 12 samples, on both netlists (doc/cpu.md).

The model, its stage and DAC benches, the logic testbench and the OpenROAD flow were added last. They were reviewed by reading benches/stage.py, benches/logic.py, the change to rtl/edequa_selftest.sv, flow/constraint.sdc and flow/config.mk, and the notes doc/model.md, doc/logic.md and doc/flow.md, and by running the model, logic and flow benches at tt on the merged tree. benches/model.py, benches/dac.py, model/, benches/logic_tb.sv and benches/flow.py were not read line by line. Their findings:

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M-1
     - medium
     - A ring that is slow but still running when the 48-period watchdog fires can have the counting gate open in the ring domain, so the count moved by one or two after st_done (12.5 to 16.7 MHz rings in the logic bench).
     - The watchdog also closes the ring clock gate through the st_start latch (doc/failures/selftest-count-after-watchdog.md).
     - Logic bench case slow_ring_watchdog and the held-output check of every case (row logic_bench).
   * - M-2
     - medium
     - The -combinational generated clock on the ring clock gate, which the divided clock needs as its master, hides the gate from OpenSTA's clock gating check, so the start latch's output into the gate was not timed at all.
     - The check is stated as a data check with multicycles in flow/constraint.sdc (doc/failures/flow-gating-check.md).
     - Flow bench; the check is the worst setup path at slow (0.687 ns).
   * - M-3
     - minor
     - The clock groups leave the synchronised crossings and the count bus untimed.
     - None in the flow. The crossings are two-flop synchronisers and the count is read a reference period after the gate returns. A one-off run with 50 ns max delays in place of the groups gave 1.18 ns as the longest crossing path at slow (doc/flow.md).
     - Logic bench clk_ref phase sweep over 40 steps and st_start on and beside a clk_ref edge.
   * - M-4
     - minor
     - The stage loop is timed within about 20 ns of its release, while its bias still settles, and the ring after 60 ns. The model reads the settled ring 1.0 to 3.4% slow at every corner.
     - None. The error is inside the 8% row and on one side at every corner. doc/model.md states it.
     - Model bench at every corner; the datasheet's frequency plot lays the model over the trim sweep and the settled runs.
   * - M-5
     - minor
     - The model row runs the stage at trim_default only, so the interpolation between table points is not exercised in CI.
     - None in CI. make model_records sweeps seven currents at every corner.
     - model/records.md.
   * - M-6
     - minor
     - The jitter estimate counts the DAC's noise, which reaches every stage at once, as if it were independent at each edge, and leaves out the flicker noise below its 40 to 80 MHz corner.
     - Stated with the figure in the datasheet.
     - benches/jitter.sp and measure/jitter.py with tests/test_measure_jitter.py.
   * - M-7
     - minor
     - The model's quadrature error from 200 stage-bench samples is 1.2 to 1.6 times the quadrature bench's (3.34 against 2.09 deg mean at ss_cold). The skew between the two halves of the loop bench may not equal one stage's delay error in the ring.
     - None found. No row uses the model's quadrature figure, and model/records.md prints both.
     - make model_records MODEL_SAMPLES=200.
   * - M-8
     - serious
     - At 0.9 V, ss, the settle counter on the gated ring clock overran a ring period, so healthy slow parts failed the screen.
     - Settle count on the divided clock, Johnson prescaler.
     - selftest_gates rows, ss_cold, ss_hot, 27 C.
