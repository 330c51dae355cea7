# CPU time

The whole signoff run is most of CI. Every ngspice run uses one thread, and signoff runs up to eight at once on the 8-core build machine. The budget for the whole `.ci/run` is 8,000 CPU s on a host where `signoff sim signoff/edequa.toml snm --corner tt --samples 0` takes 29 CPU s, with 1,000 more kept for the model, logic and flow benches.

The CPU time of a transient on the whole IP is set by its number of time points, because the PSP device evaluations dominate each point. The KLU solver gave the same time as Sparse 1.3 on the quadrature deck. The savings below therefore come from fewer time points: a looser tolerance where a bench judges only a frequency, a coarser step cap where the step control already holds the waveform, and shorter windows.

## Tolerances and windows

Each change keeps every row's figure within the stated bound of its earlier value. The runs are `signoff sim signoff/edequa.toml BENCH --corner CORNER --samples 0`, schematic, with nominal devices unless noted. Before is commit 429ead2, after is the commit that makes the change.

| Bench | Change |
|---|---|
| trim, selftest (search runs) | reltol 1e-3 and a 20 ps step cap, from 1e-4 and 10 ps |
| startup, guard, quadrature (trim search) | reltol 1e-3 and a 20 ps step cap, from 1e-4 and 10 ps; each step runs to 11 ns and only a code slower than about 415 MHz is run again to 14 ns |
| startup, guard (preset runs) | 20 ps step cap, from 10 ps, reltol 1e-4 kept |
| quadrature (phases run) | 7 cycles after the 11 ns settle, from 16 (measure.phases uses the last 5 in both); reltol 2e-4 and a 10 ps step cap, from 1e-4 and 5 ps |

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

Notes on the table:
- The quadrature error moves by up to 0.065 deg, which comes from the shorter window and not from the tolerance. The same deck with a 10 ps step cap at reltol 1e-4 gave 0.062 deg at tt, and reltol 2e-4 gave 0.063. The ring still speeds up by about 0.3% a cycle between 15 and 25 ns while the bias settles, and the spacings see that drift. It raises the error, so the row stays on the safe side.
- At ss_cold the trim bench of commit 429ead2 printed no figure, because the operating point of code 1 failed at reltol 1e-4 (doc/failures/trim-op-ss-cold.md). The after column at ss_cold has no earlier run to compare with, and its figures agree with the self-test's own search at the same corner (code 12, 499.8 MHz).
- The noise-free start-up row is the one most sensitive to numerics, because the symmetric presets leave their tie on numerical noise alone. Its check is a standalone run of the ss_cold deck at noise_scale 0 with only the preset runs' step cap changed. reltol 3e-4 there moved single presets by up to 0.56 cycles, so the preset runs keep reltol 1e-4.
- The trim search frequency moves by 0.1%, and the searched code is the same at all five corners.

## Earlier whole runs

`signoff run signoff/edequa.toml` on commit dabacac took 31 min 48 s of wall time and 10,343 CPU s on 8 cores. `.ci/run` on a fresh clone of commit 6fb8191 took 29 min 55 s and 10,850 CPU s on an 8-core host, and on commit ce70732 41 min 30 s and 15,757 CPU s on a host that does about 0.7 times the work per CPU second (its snm run took 38 CPU s). The last whole CI run before these changes took 13,256 CPU s.
