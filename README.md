# Edequa

Edequa is a four-phase 500 MHz clock generator, hard IP on IHP SG13G2, for the quadrature sampler of a wake-up receiver in a wearable patch that runs from a sagging cell. It is specified for one supply of 0.9 to 1.32 V over -20 to 85 C and is built on sg13_lv devices.

An even ring of four current-starved inverters is held in quadrature by two cross-coupled latches. An even ring can also latch up and never start, so the latches are sized by static-noise-margin design: the stage's read and write margins are measured on a separate bench, and the latch is deliberately asymmetric so that the ring leaves every static state. A 4-bit current-steering DAC sets the starving current from a 10 uA reference, and four buffers drive the phases into 20 fF of sampler gate. A guard pin strengthens both latches by a fixed step, a pullup_weak pin weakens their pull-ups by another, and a self-test counts ring cycles against a 20 MHz reference, so a tester can screen each part.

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

Every figure below is from the schematic with junction areas and estimated wire loads, from the whole run `signoff run signoff/edequa.toml` on commit dabacac. That run predates the layout of the core, so no row in it is signed off on extracted transistors. The drawn core and its first figures on the extracted netlist are in doc/layout.md. The limits are the specification's, and the last six rows are the project's own.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Start from all 16 preset states, tt | 16 | 16 | met |
| Start from all 16 preset states, every corner | 16 | 16 at all five corners | met |
| Cycles to full swing from the worst preset, 0.9 V, slow | 20 | 4.54 (ss_cold), 2.78 (ss_hot) | met |
| Trim error at the best code | 5% | 0.02% (tt, code 3) to 2.10% (ss_cold, code 10) | met |
| Power at tt, 1.2 V, 27 C, 500 MHz, buffers and loads | 600 uW | 545.1 uW | met |
| Untrimmed quadrature error, 12 mismatch samples, every corner | 3 deg | 5.95 deg (ss_cold) | not met |
| SNM margin sigma over mean, 0.9 V, slow, 30 samples | 0.2 | 0.184 (ss_cold) | met |
| SNM margin, worst of 30 samples, 0.9 V, slow | 0 mV | 29.4 mV (ss_cold) | met |
| Start with one guard step, every corner | 16 | 16 at all five corners | met |
| States that start with two guard steps, ss, 0.9 V, 27 C | 0 | 16 | not met |
| Self-test count at the best code, every corner | 95 to 105 | 99 to 101 | met |
| Model frequency against the transistors | 8% | model not built | open |
| Logic bench, reset test, flow slack and routing | 0 failures, 0 unknowns, no negative slack, 0 violations | not built | open |
| Start at 0.8 V, slow, -20 C (stretch) | 16 | 16 | met |
| Untrimmed quadrature error (stretch) | 1 deg | 5.95 deg | not met |
| SNM margin, nominal, every corner | 0 mV | 42.7 mV (ss_hot) to 284.5 mV | met |
| Cycles to full swing with node noise at 0, 0.3 and 3 times its estimate, slow | 20 | 15.97 (ss_cold, no noise) | met |
| Guarded self-test verdict, ss, 0.9 V, 27 C | pass | pass, 91 counts (457 MHz) | met |
| Peak enable drop, 12 samples, every corner | 20 mV | 16.7 mV (ss_hot) | met |
| Phase buffer delay sigma, 12 samples, slow | 1.5 ps | 3.99 ps | not met |
| States halted with two guard steps, ss, 0.9 V, 27 C | 16 | 0 | not met |

The trim codes are 3 at tt, 10 at ss_cold, 7 at ss_hot and 4 at both fast corners, all inside codes 1 to 14. The trim bench of that run looked only one code each side of its sweep's best, which at ss_cold is two codes slow. With the bench mended, `signoff sim signoff/edequa.toml trim --corner ss_cold` (schematic) gives code 9 at 500.2 MHz, an error of 0.04%, and the self-test of the whole run chose code 9 there too. The largest step between adjacent codes is 7.70% (ff_hot), and f(15)/f(0) runs from 1.44 (ss_hot) to 2.08 (ff_hot). The guard step and why no fixed step meets both guard rows are in doc/guard_step.md.

The rows that are not met, and the parts that are not built, are listed in signoff/pending with their figures (`make pending`).

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.32 V |
| iref | input | reference current, 10 uA into the IP |
| trim0 to trim3 | input | DAC code, 3 gives 500 MHz at tt |
| preset1 to preset4 | input | level of n1 to n4 while nodeset is low |
| nodeset | input | low presets the ring, high runs it |
| guard | input | adds one guard step to both latches |
| guard2 | input | adds a second step, for characterisation of the screen |
| pullup_weak | input | removes a fixed part of both latch pull-ups, for the pull-up screen |
| ph0, ph90, ph180, ph270 | output | buffered phases, timed on their rising edges; each is high for about 70% of the period at 0.9 V slow |
| st_clk | output | ph0 after its tap cell, to the self-test |

These are the pins of the analog top level, cells/edequa.spice. The self-test logic adds clk_ref, st_start, st_rst_n and st_guard (tied to guard by the tester), and gives st_count[7:0], st_done and st_pass. Its sequence and verdicts are in doc/selftest.md, and the trim DAC's code table in doc/trim.md.

## Production screen

The tester screens each part in three steps, all at the part's trim code:

1. Guard, guard2 and pullup_weak low. The tester presets the ring, releases it and runs the self-test. The part passes at 95 to 105 counts, which is 475 to 525 MHz.
2. Guard and st_guard high. The latches are one guard step stronger, and the part passes when the ring runs above 100 MHz (20 counts). Twice the step halts the ring at ss, 0.9 V, 27 C, so a part whose write margin is under one step fails here.
3. pullup_weak and st_guard high, guard low. Both latch pull-ups lose a fixed part, and the tester presets 1010 and then 0101 and runs the self-test from each. The part passes when the ring runs (20 counts or more). Twice this step leaves no 1010 or 0101 start at 0.9 V slow, so a part whose pull-up margin is under one step fails here.

The guard legs strengthen the latch pull-up as well, so the second step alone would pass a part whose pull-up margin has gone. The third step screens that margin on its own. The steps, their sizes and the rows that hold them are in doc/guard_step.md.

## Files

| Path | Contents |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file (ipi_inverter, cross_latch, ring_core, bias_dac, phase_buffer, edequa) |
| layout/ | the KLayout script that draws ring_core from the cell netlists, and the own rule checks |
| rtl/ | the self-test logic in SystemVerilog |
| benches/ | ngspice decks, the command benches (trim, selftest), the design margin diagram (`make dmd`) and the crossing corners |
| measure/ | the waveform measurements that the benches call, with their tests in tests/ |
| sizing/ | the gm/ID and delay tables of the kit's devices (`make tables`), generated |
| signoff/ | the sign-off configurations (edequa, ring_core), the specification's limits and the pending list |
| tests/ | the project's tests, their input cases and the planted faults |
| doc/ | design notes, the design review, and a note on each design failure in doc/failures/ |

## Use

```
make check      # the project's tests: measurement code, self-test logic in Icarus and d_cosim
make demo       # the ring at tt, and doc/phases_tt.png
make signoff    # signoff run on each configuration in signoff/
make pending    # rows not yet met and parts not yet built
```

Three longer runs stay outside CI: `make dmd` (the design margin diagram, doc/margin_diagram.md), `make monte_carlo` (200 mismatch samples of the quadrature and snm benches at ss_cold and ss_hot, doc/monte_carlo.md) and `make crossing_runs` (doc/crossing_runs.md).

The benches and `.ci/run` need ngspice with the kit's OSDI models, Icarus Verilog, Yosys, the IHP SG13G2 kit under $PDK_ROOT and the Python packages in requirements.txt (pytest, numpy and matplotlib). `make check`, `make demo` and `make signoff` install those packages into the python3 found first on PATH, which is also the one that runs signoff's post scripts, so a virtual environment placed first on PATH works as well. `.ci/run` installs make, then runs `make check`, `make demo`, `signoff run` on every configuration and prints signoff/pending.

## Sign-off

The project needs signoff, the sign-off tool installed on the build machines, which runs the benches at the specification's corners and holds every figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand on signoff/pending the verdict is SIGNOFF OPEN. One bench at one corner runs with

```
signoff sim signoff/edequa.toml startup --corner tt
```

CPU time per bench and the time of a whole run are in doc/cpu.md.

## Reference

Y. Hirakawa, A. Motomura, K. Ota, N. Mimura and K. Nakamura, "A Universal Test Structure for the Direct Measurement of the Design Margin of Even-Stage Ring Oscillators with CMOS Latch", Kyushu Institute of Technology. Section 2 (Design Margin Diagram for ESRO) and section 3.2 (Initial-voltage Preset-able Inverter) are the basis of the SNM stage and the preset driver.
