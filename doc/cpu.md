# CPU time

The whole signoff run is most of CI. Every ngspice run uses one thread, and signoff runs up to eight at once on the 8-core build machine.

## One run of each bench

Measured on commit dabacac with `/usr/bin/time signoff sim signoff/edequa.toml BENCH --corner tt --samples 0`, user plus system time of signoff and all its children, schematic. signoff sim also runs each bench at the settings of every row with `at`, so some benches made several runs at tt, and the table divides by that count.

| Bench | Runs at tt | CPU s | CPU s per run | Runs in the whole run | CPU s in the whole run, estimated |
|---|---:|---:|---:|---:|---:|
| startup | 5 | 509 | 102 | 12 | 1220 |
| guard | 3 | 463 | 154 | 7 | 1080 |
| quadrature | 1 | 42 | 42 | 60 | 2490 |
| snm | 1 | 27 | 27 | 65 | 1740 |
| phase_buffer | 1 | 1.3 | 1.3 | 24 | 31 |
| trim | 1 | 144 | 144 | 5 | 720 |
| selftest | 2 | 1376 | 688 | 6 | 4130 |
| total | | | | 179 | 11400 |

A selftest run is four 80 ns trim runs (about 90 CPU s at tt) and the self-test itself, which has to simulate 1.13 us of the whole IP with its logic in d_cosim (680 CPU s unguarded, 510 guarded, at tt). It is the longest single run, about 910 CPU s at ff_cold, so it sets the end of the whole run once the other benches have drained.

## Whole run

`signoff run signoff/edequa.toml` on commit dabacac took 31 min 48 s of wall time and 10343 CPU s (user 10271, system 72) on 8 cores. During its first 26 minutes the per-bench runs above were made on the same machine, one at a time, which took about 2560 CPU s of the same cores. The spec check alone reported 1907 s. `make check` adds about 35 s.

The earlier whole run on commit 877aff1 reported 1639 s for the spec check, with the two guard-step sweep jobs running beside it. The self-test then timed its search runs to 14 ns instead of 80 ns and the SNM stage was the same.

## CI on a fresh clone

`.ci/run` on a fresh clone of commit 6fb8191, with an empty HOME, took 29 min 55 s of wall time and 10850 CPU s on an 8-core host.

`.ci/run` on a fresh clone of commit ce70732 (the same benches and cells; the change is in how two benches write their alter lines and in a test case) took 41 min 30 s of wall time and 15757 CPU s (user 15665, system 92) on another 8-core host, with nothing else running. The spec check reported 2448 s and `make check` 35 s. On that host `signoff sim signoff/edequa.toml snm --corner tt --samples 0` took 38 CPU s against the 27 of the table above, so the host does about 0.7 times the work per CPU second, which accounts for the rise. The self-test runs were the tail again: selftest at ff_cold ran 1360 s of wall time and ended the spec check, and selftest at ff_hot and tt 1272 s and 1178 s.

The aim of under 30 minutes is met on the first host and missed on the second. The self-test's 1.13 us d_cosim run is the longest single run and the first to shorten.
