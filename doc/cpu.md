# CPU time

The whole signoff run is most of CI. Every ngspice run uses one thread, and signoff runs up to eight at once on the 8-core build machine. The budget for the whole `.ci/run` is 8,000 CPU s on a host where `signoff sim signoff/edequa.toml snm --corner tt --samples 0` takes 29 CPU s, with 1,000 more kept for the model, logic and flow benches.

The CPU time of a transient on the whole IP is set by its number of time points, because the PSP device evaluations dominate each point. The KLU solver gave the same time as Sparse 1.3 on the quadrature deck. The savings below therefore come from fewer time points: a looser tolerance where a bench judges only a frequency, a coarser step cap where the step control already holds the waveform, and shorter windows.

## Tolerances and windows

Each change keeps every row's figure within the stated bound of its earlier value. The runs are `signoff sim signoff/edequa.toml BENCH --corner CORNER --samples 0`, schematic, with nominal devices unless noted. Before is commit 429ead2, after is the commit that makes the change.

| Bench | Change |
|---|---|
| trim, selftest (search runs) | reltol 1e-3 and a 20 ps step cap, from 1e-4 and 10 ps |
| selftest (d_cosim run) | reltol 1e-3, trtol 7 kept beside the XSPICE devices (xtrtol), and a 15 ps step cap, from reltol 1e-4, trtol 1 and 10 ps |
| startup, guard, quadrature (trim search) | reltol 1e-3 and a 20 ps step cap, from 1e-4 and 10 ps; each step runs to 11 ns and only a code slower than about 415 MHz is run again to 14 ns |
| startup, guard (preset runs) | 20 ps step cap, from 10 ps, reltol 1e-4 kept |
| quadrature (phases run) | 7 cycles after the 11 ns settle, from 16 (measure.phases uses the last 5 in both); reltol 2e-4 and a 10 ps step cap, from 1e-4 and 5 ps |
| snm | 5 mV steps in every DC sweep, from 1 mV: every SNM and step figure within 0.2 mV at ss_cold (39.1 mV margin in both), about 15 CPU s a run from 29 |

| Bench | Figure | Bound | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---:|---:|---:|---:|
| quadrature | code | same | 4 | 4 | 15 | 15 |
| quadrature | error_deg | 0.1 deg | 0.023 | 0.063 | 0.035 | 0.100 |
| quadrature | enable_drop_mv | 0.2 mV | 11.868 | 11.818 | 16.709 | 16.587 |
| quadrature, mismatch sample 1 | error_deg | 0.2 deg | | | 6.990 | 7.130 |
| quadrature, mismatch sample 2 | error_deg | 0.2 deg | | | 4.666 | 4.700 |
| startup | started_states | same | 16 | 16 | 16 | 16 |
| startup | worst_cycles | 0.2 cycles | 1.87 | 1.94 | 4.68 | 4.57 |
| startup, noise_scale 0, preset runs alone | worst_cycles | 0.2 cycles | | | 22.60 | 22.57 |
| trim | code | same | 4 | 4 | no figure | 12 |
| trim | freq_error_pct | 0.2 | 0.838 | 0.741 | no figure | 0.122 |
| trim | power_uw | 0.5% | 557.5 | 558.7 | no figure | 253.0 |
| trim | largest_step_pct | 0.2 | 6.46 | 6.45 | no figure | 5.01 |
| trim | f15_over_f0 | 0.01 | 1.860 | 1.857 | no figure | 1.521 |
| selftest | code | same | 4 | 4 | 12 | 12 |
| selftest | trim_freq_mhz | 0.2% | 504.1 | 503.7 | 499.8 | 499.3 |
| selftest | count | 1 count | 101 | 101 | 100 | 100 |
| selftest | clock_mhz | 0.2% | 504.3 | 504.1 | 500.1 | 499.8 |
| selftest | done_ns | same | 1130 | 1130 | 1130 | 1130 |

Notes on the table:
- The quadrature error moves by up to 0.065 deg, which comes from the shorter window and not from the tolerance. The same deck with a 10 ps step cap at reltol 1e-4 gave 0.062 deg at tt, and reltol 2e-4 gave 0.063. The ring still speeds up by about 0.3% a cycle between 15 and 25 ns while the bias settles, and the spacings see that drift. It raises the error, so the row stays on the safe side.
- At ss_cold the trim bench of commit 429ead2 printed no figure, because the operating point of code 1 failed at reltol 1e-4 (doc/failures/trim-op-ss-cold.md). The after column at ss_cold has no earlier run to compare with, and its figures agree with the self-test's own search at the same corner (code 12, 499.8 MHz).
- The noise-free start-up row is the one most sensitive to numerics, because the symmetric presets leave their tie on numerical noise alone. Its check is a standalone run of the ss_cold deck at noise_scale 0 with only the preset runs' step cap changed. reltol 3e-4 there moved single presets by up to 0.56 cycles, so the preset runs keep reltol 1e-4.
- The trim search frequency moves by 0.1%, and the searched code is the same at all five corners.
- The count is exact to one. The d_cosim run keeps a 15 ps cap, below the 20 ps of the other runs, because with 20 ps the bench at ss_cold was voided by time reversals in the Icarus shim (doc/failures/cosim-time-reversal.md). With 15 ps it ran with no reversal at all five corners.

## Drawn core

Every ring bench simulates ring_core as extracted from its layout, and each transistor of it costs a PSP evaluation at every time point. Magic's netlist of the third layout has 576 transistors, 296 of them fingers of the dummy ring with all four terminals on one rail. `make layout` drops those (layout/reduce.py) and keeps every other finger and every capacitor, and signoff/edequa.toml simulates that netlist. The figures below are one quadrature run at ff_cold, mismatch sample 1, with the trim code fixed at 10, on the second layout, four runs at once on this host.

| Netlist | CPU s |
|---|---:|
| Magic's, with the dummies | 75 |
| without the shorted dummies (used) | 40 |
| without the dummies and without any coupling capacitor (not used) | 33 |
| dummies dropped, coupling capacitors moved to ground (not used) | 39 |

With nominal devices the first two give the same ring, 487.282 MHz in the search run. Merging the fingers of each device as well cut a further quarter to a third, but changed the mismatch statistics (doc/design_review.rst, D-2 and D-3), so it was dropped. KLU ran the quadrature deck 9% faster than Sparse 1.3 (21.4 against 23.5 CPU s), but under KLU the first operating point of the self-test's search at ss_cold failed on a singular matrix at the inner node of an off guard leg, so the benches keep Sparse.

Three bench changes go with it:
- The guard bench and the startup runs with pullup_weak high are judged by their started and halted states alone, and their preset runs take reltol 1e-3. A startup deck at tt took 97 CPU s instead of 171. The non-tie presets moved by 0.02 cycles at most, but the tie presets moved by up to 0.27 cycles at tt and 1.4 cycles at ss_cold with the noise at its estimate, so every run whose cycles a row judges keeps reltol 1e-4.
- The guard bench times its preset runs from the guarded ring's period between the seventh and eighth rising edges. Near its halt the guarded ring runs its first four cycles at about 400 MHz and then under 100 MHz, and timed from the early edges every preset ran to the 40-period limit. At ss_hot the presets now stop between 68 and 80 ns instead of at 98 ns, and the run took 362 CPU s.
- The SNM stage's step currents share one operating point between the unit's pull-up and the source step's pin-low point, one op fewer per code, with every step figure unchanged.

## One run of each bench on the schematic

Each figure is the user plus system time of `/usr/bin/time signoff sim signoff/edequa.toml BENCH --corner CORNER --samples 0 -j 1`, schematic, one run at the bench's own settings (noise_scale 1 and guard_steps 1 where the bench has them, guard_steps 0 for the self-test). The snm and phase_buffer figures are one call over all five corners divided by five. The cells are those of commit 429ead2. Other jobs shared the machine (load average 6 to 10 on 8 cores), which adds an uncertainty of some 10% to every figure. On this machine the snm run at tt took 28.7 CPU s, so its figures stand for the budget's host as they are.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Before, tt | Runs per CI | CPU s per CI |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| quadrature | 25.3 | 22.0 | 21.4 | 25.7 | 24.4 | 59.6 | 60 | 1430 |
| snm | 24.5 | 24.5 | 24.5 | 24.5 | 24.5 | 28.7 | 65 | 1590 |
| phase_buffer | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | | 24 | 15 |
| startup | 121.5 | 81.0 | 76.7 | 123.3 | 108.8 | about 155 | 12 | 1070 |
| guard | 393 | | | | | 852 | 7 | see below |
| trim | 104.4 | 139.2 | 99.9 | 132.5 | 115.5 | 229.0 | 5 | 590 |
| selftest | 452 | 463 | 414 | 492 | 470 | 1338 | 6 | 2750 |

The CPU s per CI multiply each corner's run by its number of runs there. Mismatch samples cost about as much as the nominal run (two quadrature samples at ss_cold took 39.8 CPU s). The startup figure at each corner is the nominal run, and the runs at 0.8 V and without noise are longer (the noise-free run at ss_cold took 99 CPU s).

The guard bench's time follows the design. On commit 429ead2 every preset state with one guard step at tt neither starts nor halts, so all 16 run the whole 40 cycles (393 CPU s, void, and 852 before). A guard run in which the states start or halt as intended stops as early as a startup run, about 80 to 120 CPU s.

## Runs per CI on the schematic

A row runs its bench at every corner it names (all five by default) and at every combination of its `at` values. A row with `samples = N` runs N mismatch samples there in place of the nominal run, and rows that share a bench, corner, settings and samples share their runs. Counted from signoff/edequa.toml and signoff/edequa.limits.toml on commit 429ead2:

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Total |
|---|---:|---:|---:|---:|---:|---:|
| quadrature | 12 | 12 | 12 | 12 | 12 | 60 |
| snm | 1 | 31 | 31 | 1 | 1 | 65 |
| phase_buffer | | 12 | 12 | | | 24 |
| startup | 1 | 5 | 4 | 1 | 1 | 12 |
| guard | 1 | 3 | 1 | 1 | 1 | 7 |
| trim | 1 | 1 | 1 | 1 | 1 | 5 |
| selftest | 1 | 2 | 1 | 1 | 1 | 6 |

Own rows are being added to the snm bench (step currents, more corners and `at` combinations) and to the guard bench, so these two counts are from the file on commit 429ead2 and will grow. Every snm run adds about 25 CPU s.

## Estimate on the schematic

The runs above add up to about 7,450 CPU s without the guard bench. `make check` adds about 35 CPU s and `make demo` one quadrature run at tt, 25 CPU s. With guard runs that start or halt as intended (7 runs of about 100 CPU s) the whole `.ci/run` comes to about 8,200 CPU s on this machine, which stands for the budget's host. That is about 3% over the 8,000 CPU s, within the 10% uncertainty of the figures, and before the new snm and guard rows. With the guard bench of commit 429ead2, whose runs all go to 40 cycles, it comes to about 10,300 CPU s. The same sum for commit 429ead2 before these changes is about 20,000 CPU s, mostly the self-test (about 1,100 CPU s a run) and the void guard runs.

The self-test is still the longest single run, about 490 CPU s at ff_cold, of which 406 are the 1.13 us d_cosim run. Its count window is 16 clk_ref periods of the design, so that run cannot be shortened, and its step cap must bind. The largest saving left is in the guard bench, whose presets go to 40 cycles while they neither start nor halt. Once its states start or halt as intended, its runs cost as much as startup runs.

## Whole CI run on the drawn core

`.ci/run` on a fresh clone of commit 6425322, with a copy of the shared documents beside it, an empty HOME and CI=true on this 8-core host, took 39 min 52 s of wall time and 15,043 CPU s (user 14,951, system 92, `/usr/bin/time -v`). It ended SIGNOFF OPEN for signoff/edequa.toml and SIGNOFF PASS for signoff/ring_core.toml, with exit code 0. The spec check of signoff/edequa.toml reported 2,231 s. No other job ran on the host.

A second `.ci/run` in the same way on commit d87eddc, after a refactor of the netlist reader and of the start-up measure, ended the same (exit code 0) in 45 min 8 s and 15,526 CPU s (user 15,424, system 102). That is 88% over the budget of 8,000 CPU s, and it stays on signoff/pending as cpu_budget. The split by bench below is each run folder's span from its first to its last file, summed over the runs of the bench. Every run is one ngspice thread, so the span stands for its CPU time; the sum, 14,790 s, is within 2% of the measured total.

| Bench | Runs | CPU s | CPU s a run |
|---|---:|---:|---:|
| selftest | 6 | 4,606 | 768 |
| quadrature | 60 | 2,850 | 47 |
| guard | 7 | 2,814 | 402 |
| startup | 17 | 2,588 | 152 |
| trim | 5 | 1,044 | 209 |
| snm | 77 | 874 | 11 |
| phase_buffer | 24 | 14 | 1 |

The self-test is the largest share. Its d_cosim run covers the 16 reference periods of the count, about 1.13 us with a 15 ps step cap that must bind (doc/failures/cosim-time-reversal.md), and took about 700 CPU s a corner on the drawn core. The guard runs at 0.9 V slow are next, because the guarded ring there runs in its slow mode near 90 MHz and each of its 16 presets must run for 50 ns or more to be judged there. Against the CI run of commit 76710ca (29,333 CPU s) the drop comes from the dummies left out of the simulated netlist, the lighter ring nodes of the third layout, the preset runs at reltol 1e-3 where only states are judged, and guard runs that stop. What is left is set by the device count of the extracted core at every time point and by the simulated time that the rows need, none of which can drop without losing a corner, a sample or a noise level.

## Model bench

The model bench was not part of the CI runs above. One run of `signoff sim signoff/edequa.toml model --corner CORNER` on commit 442b2ab (extracted core, three runs at once on this host, `/usr/bin/time`) took 65.3 CPU s at tt, 65.1 at ss_cold, 57.6 at ss_hot, 70.6 at ff_cold and 64.0 at ff_hot, and the patched copy of its fault 68.2 at tt. The settled ring run at trim_default takes 43 to 55 CPU s of each, the stage loop 10 to 13 and the DAC table about 2. Its row and its fault run at all five corners, so CI spends about 650 CPU s on it.

## Whole CI run with the model, logic and flow

With the model, logic and flow benches and their two faults, the budget is 9,000 CPU s for the whole `.ci/run`. `.ci/run` on a fresh clone of commit d39a89a, in the same way as above, ended with exit code 0, SIGNOFF OPEN for signoff/edequa.toml and SIGNOFF PASS for signoff/ring_core.toml. It took 1 h 22 min 5 s and 22,785 CPU s (user 22,618, system 166). For its first 64 minutes a `signoff run --release` of signoff/edequa.toml with five workers shared the 8-core host, so up to 13 simulations ran at once. The CPU seconds of every simulation grow when the host is oversubscribed, so this figure is not comparable with the runs above, and the split by bench below, taken from the run folders' spans, is larger still.

| Bench | Runs | Span s | Span s a run |
|---|---:|---:|---:|
| selftest | 6 | 8,203 | 1,367 |
| quadrature | 60 | 6,888 | 115 |
| guard | 7 | 6,325 | 904 |
| startup | 17 | 5,136 | 302 |
| trim | 5 | 2,772 | 554 |
| snm | 77 | 1,496 | 19 |
| model | 5 | 387 | 77 |
| flow | 1 | 96 | 96 |
| phase_buffer | 24 | 18 | 1 |
| logic | 1 | 2 | 2 |

The fault check took 190 s of wall time for its three faults, of which the model fault reruns the model bench at all five corners. A second `.ci/run` on commit 7bb72f7 (one test import and the README's release section after d39a89a) was started alone on the host to measure the CPU time without the release run, and had not ended when this note was written, so no clean figure for the whole run with the model, logic and flow is given here. Alone on this host the earlier runs took 15,043 and 15,526 CPU s, and the model, logic and flow benches with their faults add roughly 800 more (the model bench about 65 CPU s a corner, twice at five corners, the flow about 90, the logic 2), so the whole run stands near 16,300 CPU s, about 80% over the 9,000 CPU s budget. It stays on signoff/pending as cpu_budget.

## Whole CI run with the self-test gate bench

`.ci/run` on a fresh clone of commit 1034531 in /tmp/Edequa-CI.FaBjL1/Main, a folder with capitals, with a copy of the shared documents beside it, an empty HOME and CI=true, ran alone on this 8-core host. It ended with exit code 0, SIGNOFF OPEN for signoff/edequa.toml and SIGNOFF PASS for signoff/ring_core.toml, and took 34 min 58 s of wall time and 12,791 CPU s (user 12,716, system 75, `/usr/bin/time -v`). The spec check reported 1,855 s and the fault check 106 s. That is 42% over the budget of 9,000 CPU s and 5 minutes over the 30 minutes, and it stays on signoff/pending as cpu_budget. The split by bench is each run folder's span, as above, and the spans add up to 12,296 s.

| Bench | Runs | Span s | Span s a run |
|---|---:|---:|---:|
| selftest | 6 | 3,635 | 606 |
| quadrature | 60 | 2,303 | 38 |
| guard | 7 | 2,168 | 310 |
| startup | 17 | 2,097 | 123 |
| trim | 5 | 868 | 174 |
| snm | 77 | 685 | 9 |
| selftest_gates | 3 | 262 | 87 |
| model | 5 | 194 | 39 |
| flow | 1 | 73 | 73 |
| phase_buffer | 24 | 11 | 0.5 |
| logic | 1 | 1 | 1 |

The selftest_gates bench is new in this run. Each of its three runs simulates 150 ns of the whole IP with 19 cells of the self-test on transistors, and the logic costs about as much as the ring. The other benches are those of the run of commit d39a89a. The figures that the README and the datasheet gave from that run came out the same in this one, except the self-test count at ss_hot (101 instead of 100) and the flow's setup slack (0.692 ns instead of 0.687 ns), which follow the change to the logic.

## Earlier whole runs

`.ci/run` on a fresh clone of commit 76710ca, with ring_core extracted from the second layout and simulated with its dummies, took 1 h 18 min 46 s and 29,333 CPU s; its self-test runs took 1,300 to 1,650 CPU s each. `signoff run signoff/edequa.toml` on commit dabacac took 31 min 48 s of wall time and 10,343 CPU s on 8 cores. `.ci/run` on a fresh clone of commit 6fb8191 took 29 min 55 s and 10,850 CPU s on an 8-core host, and on commit ce70732 41 min 30 s and 15,757 CPU s on a host that does about 0.7 times the work per CPU second (its snm run took 38 CPU s). The last whole CI run before these changes took 13,256 CPU s.
