# Edequa

Edequa is a four-phase 500 MHz clock generator, hard IP on IHP SG13G2, for the quadrature sampler of a wake-up receiver in a wearable patch that runs from a sagging cell. It is specified for one supply of 0.9 to 1.32 V over -20 to 85 C and is built on sg13_lv devices.

An even ring of four current-starved inverters is held in quadrature by two cross-coupled latches. An even ring can also latch up and never start, so the latches are sized by static-noise-margin design: the stage's read and write margins are measured on a separate bench, and the latch is deliberately asymmetric so that the ring leaves every static state at the five corners of the operating conditions. A 4-bit DAC of switched current units sets the starving current from a 10 uA reference, and four buffers drive the phases into 20 fF of sampler gate. A guard pin strengthens both latches by a fixed step, a pullup_weak pin weakens their pull-ups by another, and a self-test counts ring cycles against a 20 MHz reference, so a tester can screen each part.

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

![Ring nodes and buffered phases at tt](doc/phases_tt.png)

The plot is the ring at tt, 1.2 V, 27 C with the extracted core and the other blocks on their schematics, from `make demo` (the quadrature bench with nominal devices).

## Results

The figures below come from the CI run (`.ci/run` on a fresh clone in a folder with capitals, with an empty HOME) of commit 1034531, which ended SIGNOFF OPEN for the IP and SIGNOFF PASS for the drawn core, with exit code 0. Every ring row runs on ring_core extracted from its layout (without the dummy ring's shorted fingers, which carry no current), with the DAC, buffers and loads on their schematics. The SNM stage stays on the schematic by design. The model row compares the Python model with the extracted ring, the logic rows run the RTL in Icarus, and the flow rows time the routed self-test logic. The self-test gate rows simulate the synthesised ring-clock domain of the self-test on the kit's transistor cells, clocked by the extracted ring. The limits are the specification's, and the rows after the flow are the project's own. The datasheet (doc/datasheet.md) gives every row with its corner and netlist.

| Row | Limit | Figure | Netlist | Status |
|---|---|---|---|---|
| Start from all 16 preset states, tt | 16 | 16 | extracted | met |
| Start from all 16 preset states, every corner | 16 | 16 at all five corners | extracted | met |
| Cycles to full swing from the worst preset, 0.9 V, slow | 20 | 4.13 (ss_cold), 4.09 (ss_hot) | extracted | met |
| Trim error at the best code | 5% | 2.02% (ss_cold, code 15), 1.84% (ff_cold), 1.76% (tt), 1.38% (ff_hot), 0.28% (ss_hot) | extracted | met |
| Power at tt, 1.2 V, 27 C, 500 MHz, buffers and loads | 600 uW | 592.7 uW (code 5) | extracted | met |
| Untrimmed quadrature error, 12 mismatch samples, every corner | 3 deg | 3.61 deg (ff_cold), 3.44 (tt), 3.29 (ss_cold), 3.14 (ff_hot), 2.80 (ss_hot) | extracted | not met |
| SNM margin sigma over mean, 0.9 V, slow | 0.2 | 30 samples: 0.189 (ss_cold), 0.147 (ss_hot); 200 samples (`make monte_carlo`): 0.227 (ss_cold), 0.194 (ss_hot) | schematic | not met at ss_cold over 200 samples |
| SNM margin, worst of 30 samples, 0.9 V, slow | 0 mV | 23.3 mV (ss_cold) | schematic | met |
| Start with one guard step, every corner | 16 | 16 at all five corners | extracted | met |
| States that start with two guard steps, ss, 0.9 V, 27 C | 0 | 0, all 16 halted | extracted | met |
| Self-test count at the best code, every corner | 95 to 105 | 98 (ss_cold, ff_cold), 99 (ff_hot), 101 (ss_hot), 102 (tt) | extracted | met |
| Model frequency against the transistors, every corner | 8% | 3.40% (ss_cold), 1.36% (ff_cold), 1.33% (tt), 1.03% (ss_hot), 1.00% (ff_hot) | model against extracted | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0 of 67 cases, 0 | RTL in Icarus | met |
| Setup and hold slack, slow and fast Liberty, 5% derate; route violations | 0 ns, 0 ns, 0 | 0.692 ns (slow), 0.118 ns (fast), 0 | routed self-test | met |
| SNM margin, nominal, every corner | 0 mV | 35.0 mV (ss_hot) to 272.6 mV | schematic | met |
| One guard step: pull-down and pull-up added, in inverter currents | 0.45 to 0.75, 0.28 to 0.52 | 0.590 to 0.615, 0.359 to 0.417 | schematic | met |
| One guard step: RSNM(L) shift | 50 to 200 mV | 72.9 to 140.5 mV | schematic | met |
| Start with one guard step, ss, 0.9 V, 27 C | 16 | 16 | extracted | met |
| Two guard steps: states held halted, ss, 0.9 V, 27 C | 16 | 16 | extracted | met |
| pullup_weak: pull-up removed, in inverter currents | 0.1 to 0.7 | 0.147 to 0.509 | schematic | met |
| pullup_weak: RSNM(L) shift, slow and other corners | 22 to 60 mV, 45 to 250 mV | 26.4 to 41.8 mV, 69.5 to 152.2 mV | schematic | met |
| Twice the pullup_weak step, RSNM(L), slow | -1000 to 0 mV | -900 mV at ss_cold and ss_hot | schematic | met |
| Start with pullup_weak high, every corner | 16 | 16 | extracted | met |
| Cycles to full swing with node noise at 0, 0.3 and 3 times its estimate, slow | 20 | 22.56 (ss_cold, no noise); 2.91 to 7.80 in the other five runs | extracted | not met |
| Guarded self-test verdict, ss, 0.9 V, 27 C | pass | pass | extracted | met |
| Self-test settle in gated ring cycles, and ring cycles in each divided period, code 15, ss, 0.9 V, -20, 27 and 85 C | 20, 4 | 20, 4 at all three | extracted, logic synthesised on the kit's cells | met |
| Peak enable drop, 12 samples, every corner | 20 mV | 18.3 mV (ss_hot) | extracted | met |
| Phase buffer delay sigma, 12 samples, slow | 1.5 ps | 2.43 ps (ss_cold), 2.32 ps (ss_hot) | schematic | not met |

Each drawn ring node carries 12.5 fF of wiring (doc/layout.md), and the DAC switches off the units that the code leaves off, so the trim reaches 500 MHz within 2.1% at every corner and power at tt is under its limit. At 0.9 V, ss, -20 C the ring needs the top code. The quadrature error misses its limit at every corner but ss_hot. 200 mismatch samples give it a sigma of 1.01 deg at ss_cold (doc/monte_carlo_quadrature.md), above what the 3 deg limit allows. The guard and pull-up screens, their steps and the design margin diagram are in doc/guard_step.md and doc/margin_diagram.md. CPU time of the CI run is in doc/cpu.md, and it is over its budget.

The rows that are not met, and the parts that are not built, are listed in signoff/pending with their figures (`make pending`).

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.32 V |
| iref | input | reference current, 10 uA into the IP |
| trim0 to trim3 | input | DAC code, 5 gives 500 MHz at tt |
| preset1 to preset4 | input | level of n1 to n4 while nodeset is low |
| nodeset | input | low presets the ring, high runs it |
| guard | input | adds one guard step to both latches |
| guard2 | input | adds a second step, for characterisation of the screen |
| pullup_weak | input | removes a fixed part of both latch pull-ups, for the pull-up screen |
| ph0, ph90, ph180, ph270 | output | buffered phases, timed on their rising edges; each is high for about 70% of the period at 0.9 V slow |
| st_clk | output | ph0 after its tap cell, to the self-test |

These are the pins of the analog top level, cells/edequa.spice. The self-test logic adds clk_ref, st_start, st_rst_n and st_guard (tied to guard by the tester), and gives st_count[7:0], st_done and st_pass. Its sequence and verdicts are in doc/selftest.md, and the trim DAC's code table in doc/trim.md.

## Production screen

The tester screens each part in three steps, all at the part's trim code. st_rst_n is pulsed low before every self-test run, because after st_done the logic holds its result and ignores st_start until it is reset.

1. Guard, guard2 and pullup_weak low. The tester presets the ring, releases it and runs the self-test. The part passes at 95 to 105 counts, which is 475 to 525 MHz.
2. Guard and st_guard high. The latches are one guard step stronger, and the part passes when the ring runs above 40 MHz (8 counts). Twice the step halts the ring at ss, 0.9 V, 27 C, so a part whose write margin is under one step fails here.
3. pullup_weak and st_guard high, guard low. Both latch pull-ups lose a fixed part, and the tester presets 1010 and then 0101 and runs the self-test from each. The part passes when the ring runs (8 counts or more). Twice this step leaves no 1010 or 0101 start at 0.9 V slow, so a part whose pull-up margin is under one step fails here.

The guard legs strengthen the latch pull-up as well, so the second step alone would pass a part whose pull-up margin has gone. The third step screens that margin on its own. The steps, their sizes and the rows that hold them are in doc/guard_step.md.

## Files

| Path | Contents |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file (ipi_inverter, cross_latch, ring_core, bias_dac, phase_buffer, edequa) |
| layout/ | the KLayout script that draws ring_core from the cell netlists, and the own rule checks |
| rtl/ | the self-test logic in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration and constraints for the self-test logic (`make flow`, doc/flow.md) |
| model/ | the Python model of frequency, quadrature error and start-up probability, its tables and records (`make model_records`, doc/model.md) |
| benches/ | ngspice decks, the command benches (trim, selftest, selftest_gates, model, logic, flow), the logic testbenches, the design margin diagram (`make dmd`), the datasheet curves (`make datasheet`) and the crossing corners |
| measure/ | the waveform measurements that the benches call, with their tests in tests/ |
| sizing/ | the gm/ID and delay tables of the kit's devices (`make tables`), generated |
| signoff/ | the sign-off configurations (edequa, ring_core), the specification's limits and the pending list |
| tests/ | the project's tests, their input cases and the planted faults |
| doc/ | the datasheet (doc/datasheet.md), design notes, the design review, and a note on each design failure in doc/failures/ |

## Use

```
make check      # the project's tests: measurement code, self-test logic in Icarus and d_cosim
make demo       # the ring at tt, and doc/phases_tt.png
make signoff    # signoff run on each configuration in signoff/
make pending    # rows not yet met and parts not yet built
```

Five longer runs stay outside CI: `make dmd` (the design margin diagram, doc/margin_diagram.md), `make monte_carlo` (200 mismatch samples of the quadrature and snm benches at ss_cold and ss_hot, doc/monte_carlo.md and doc/monte_carlo_quadrature.md), `make crossing_runs` (doc/crossing_runs.md), `make model_records` (the model's tables and records, model/records.md) and `make datasheet` (the datasheet's curves and the jitter estimate). `make flow` runs the OpenROAD flow alone.

The benches and `.ci/run` need ngspice with the kit's OSDI models, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow under $FLOW_HOME (default /opt/orfs/flow), the IHP SG13G2 kit under $PDK_ROOT and the Python packages in requirements.txt (pytest, numpy and matplotlib). `make check`, `make demo` and `make signoff` install those packages into the python3 found first on PATH, which is also the one that runs signoff's post scripts, so a virtual environment placed first on PATH works as well. `.ci/run` installs make, then runs `make check`, `make demo`, `signoff run` on every configuration and prints signoff/pending.

## Sign-off

The project needs signoff, the sign-off tool installed on the build machines, which runs the benches at the specification's corners and holds every figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand on signoff/pending the verdict is SIGNOFF OPEN. One bench at one corner runs with

```
signoff sim signoff/edequa.toml startup --corner tt
```

CPU time per bench and the time of a whole run are in doc/cpu.md.

### Release runs

`signoff run --release` accepts no open row. It was tried on each configuration:

- signoff/ring_core.toml, commit 69a2be8 (the drawn core is unchanged since): SIGNOFF PASS, with DRC, LVS, extraction, the core's four rows and the planted via fault passing.
- signoff/edequa.toml, fresh clone of commit 79774ba, with `-j 5` while a CI run shared the 8-core host: the spec check failed, 28 of 32 items passing. Three rows stand on signoff/pending with their best figures: quadrature_error (3.61 deg at ff_cold, limit 3) and phase_buffer_delay_sigma (2.43 ps at ss_cold, limit 1.5), each with three recorded attempts, and startup_cycles_noise (22.56 cycles at ss_cold with no node noise, limit 20) after one. The fourth, selftest_count, gave no value at ff_cold because its run passed the bench's 30-minute time-out on the shared host. It was met at every corner (98 to 102 counts) in the CI run of commit d39a89a. The run was stopped during its fault check, to give the CI run the host, so it printed no verdict line. With the three rows open it cannot end in SIGNOFF PASS, and no release is cut.

## Reference

Y. Hirakawa, A. Motomura, K. Ota, N. Mimura and K. Nakamura, "A Universal Test Structure for the Direct Measurement of the Design Margin of Even-Stage Ring Oscillators with CMOS Latch", Kyushu Institute of Technology. Section 2 (Design Margin Diagram for ESRO) and section 3.2 (Initial-voltage Preset-able Inverter) are the basis of the SNM stage and the preset driver.
