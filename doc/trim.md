# Trim bench

The trim bench sweeps the bias DAC over all 16 codes on the whole IP. It runs cells/edequa.spice (ring core, bias DAC, four phase buffers and four sg13g2_buf_1 tap cells) with the sources and sampler loads of benches/ring_bench.inc. Every code starts from preset 1100, one of the ring's own running states, is released at 1 ns and runs to 14 ns. All codes run in one ngspice process, one after the other.

The 5% window holds at the supply and temperature at which the code is found. At a fixed code the frequency follows the supply and temperature and leaves the window over the operating range, so the code must be found again when they move, for example from the self-test count.

The frequency comes from the rising crossings of n1 at vdd/2. The first rising edge after release is dropped as settling, and at least two whole periods must follow. The power is vdd times the mean supply current over the same whole periods, so it includes the buffers, tap cells, 20 fF sampler loads, the DAC and the reference current. A code that runs below about 300 MHz has too few periods by 14 ns, so it is run again to 30 ns in a second ngspice process. A code that still has fewer than four rising n1 edges after release is taken as not oscillating. It gets frequency 0 and a line on stderr, and it can never be the best code.

The ring speeds up for some tens of nanoseconds after release while the bias settles. The 1.5 pF decoupling on pbias and nbias, against the diodes' 1/gm, gives time constants of several nanoseconds, and we have not traced which node sets the rest. In a self-test trace at tt (schematic, commit 679a61b) the ring ran at 503.5 MHz just after release, 510.4 MHz at 20 ns and 514.8 MHz from 100 ns on. The sweep therefore reads the ring about 2% slow. After the sweep, the sweep's best code and its two neighbours are run again to 80 ns and timed from 60 ns. Further codes are added below or above, one ngspice process at a time, until the best settled code has a settled run on each side, and the best code, its frequency and its power come from those runs. At ss_cold the settled ring is two codes faster than the sweep, so a fixed window of one code each side was not enough. largest_step_pct and f15_over_f0 still come from the sweep.

The ring benches (startup, guard, quadrature) search the code inside their own decks from runs of 11 ns, before the bias has settled, so they read the ring 2 to 4% slow. A trim_code parameter of 0 to 15 replaces their search by one run at that code (`--at trim_code=12`). On the schematic, with the cells of commit 429ead2 and the bench settings of doc/cpu.md, the searched code and the trim bench's choice are:

| Corner | Trim bench | Ring-bench search | Trim bench, settled at the searched code |
|---|---:|---:|---:|
| tt | 4 | 4 | 503.7 MHz |
| ss_cold | 12 | 15 | 522.3 MHz |
| ss_hot | 10 | 10 | 504.4 MHz |
| ff_cold | 5 | 5 | 507.1 MHz |
| ff_hot | 5 | 5 | 503.9 MHz |

The codes agree at four corners. At ss_cold the settled ring is 4.3% faster than the search's read, three codes' worth, so the ring benches run there at code 15 and 522 MHz. We did not make the search time the settled ring, because a settled read costs about 70 ns more simulation in each of the 79 ring-bench runs of CI, some 1,200 CPU s. Instead the rows were run at ss_cold at both codes:

| Figure | At the searched code 15 | At the trim bench's code 12 |
|---|---:|---:|
| quadrature.error_deg, nominal | 0.100 | 0.103 |
| quadrature.error_deg, mismatch sample 1 | 7.130 | 7.207 |
| quadrature.error_deg, mismatch sample 2 | 4.700 | 4.637 |
| quadrature.enable_drop_mv, nominal | 16.59 | 15.87 |
| startup.started_states | 16 | 16 |
| startup.worst_cycles | 4.57 | 3.65 |

The quadrature error moves by under 0.1 deg. The enable drop and the start-up cycles are larger at the searched code, so the rows are judged on the safe side. The guard rows were not compared, because the guard bench of this commit gives a void run (every preset neither starts nor halts at tt with one step). The runs are `signoff sim signoff/edequa.toml quadrature --corner ss_cold --samples 0` and `--samples 2`, and `startup --corner ss_cold --samples 0 --at noise_scale=1 --at vdd=0.9`, each also with `--at trim_code=12`, schematic. Note that at ss_cold mismatch sample 2 reaches only 484 MHz at code 15 in the search's read, so the slow corner has little trim headroom left.

The bench lists ring_core, bias_dac, phase_buffer and sg13g2_buf_1 under cell in signoff/edequa.toml, so $SIGNOFF_NETLIST holds every block of the top level. With ring_core alone it held only ring_core and its children.

```
signoff sim signoff/edequa.toml trim --corner tt
python3 -m pytest -q tests/test_trim.py
```

| Figure | Meaning |
|---|---|
| freq_error_pct | \|f - 500 MHz\| / 500 MHz at the best code, in % |
| code | best code (nearest to 500 MHz, the lower code on a tie) |
| freq_mhz | frequency at the best code |
| power_uw | supply power at the best code |
| largest_step_pct | largest step between adjacent codes, in % of the lower frequency |
| f15_over_f0 | trim range in frequency |

largest_step_pct is not printed when any code does not oscillate, and f15_over_f0 is not printed when code 0 or 15 does not. stderr says which. The bench exits non-zero when ngspice fails, reports an error or ends a transient early, or when a data file is missing or garbled. As in the self-test bench, a failed simulation exits with 1, a missing or garbled data file with 2 and a void run with 3.

## Results

All figures below are from the schematic, on the cells of commit 6568566, with nominal devices (no mismatch), and from the sweep alone, before the settled runs were added. The whole signoff run in the README gives the settled figures on the current cells. Each column is one run of `signoff sim signoff/edequa.toml trim --corner CORNER`, and the last column is `--corner ss_cold --at vdd=0.8`.

Frequency in MHz against code:

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold, 0.8 V |
|---:|---:|---:|---:|---:|---:|---:|
| 0 | 448.6 | 365.0 | 409.0 | 425.5 | 429.9 | 310.5 |
| 1 | 476.7 | 382.1 | 425.9 | 454.8 | 460.4 | 320.2 |
| 2 | 503.7 | 398.0 | 441.4 | 484.1 | 490.7 | 329.3 |
| 3 | 530.5 | 413.8 | 456.0 | 513.0 | 520.8 | 337.1 |
| 4 | 556.2 | 427.2 | 468.9 | 540.5 | 550.1 | 341.5 |
| 5 | 582.0 | 440.5 | 481.4 | 569.4 | 579.7 | 348.0 |
| 6 | 607.1 | 452.8 | 493.1 | 597.2 | 608.8 | 353.7 |
| 7 | 632.4 | 464.4 | 503.8 | 625.0 | 638.0 | 358.9 |
| 8 | 653.9 | 473.7 | 512.5 | 649.8 | 663.9 | 362.1 |
| 9 | 677.9 | 484.0 | 521.9 | 677.0 | 692.2 | 366.3 |
| 10 | 701.1 | 494.2 | 530.5 | 703.7 | 720.3 | 370.0 |
| 11 | 724.5 | 503.2 | 538.5 | 731.0 | 747.7 | 373.3 |
| 12 | 746.3 | 511.3 | 545.7 | 756.4 | 774.2 | 375.9 |
| 13 | 768.2 | 519.2 | 552.6 | 782.3 | 801.1 | 378.6 |
| 14 | 789.9 | 526.5 | 559.0 | 808.3 | 827.1 | 380.9 |
| 15 | 810.7 | 533.4 | 565.2 | 833.5 | 852.8 | 383.0 |

Printed figures:

| Corner | code | freq_mhz | freq_error_pct | largest_step_pct | f15_over_f0 | power_uw | In codes 1 to 14 |
|---|---:|---:|---:|---:|---:|---:|---|
| tt | 2 | 503.72 | 0.744 | 6.28 | 1.807 | 535.2 | yes |
| ss_cold | 11 | 503.16 | 0.631 | 4.69 | 1.461 | 247.6 | yes |
| ss_hot | 7 | 503.82 | 0.763 | 4.13 | 1.382 | 255.9 | yes |
| ff_cold | 3 | 513.00 | 2.599 | 6.89 | 1.959 | 777.5 | yes |
| ff_hot | 2 | 490.72 | 1.856 | 7.09 | 1.984 | 814.9 | yes |
| ss_cold, 0.8 V | 15 | 382.96 | 23.408 | 3.11 | 1.233 | 154.1 | no |

- The power at tt is 535.2 uW at code 2, under the specification's 600 uW. The power row is judged at tt only. The fast corners draw 778 and 815 uW at their own codes.
- The largest step is 7.09% (ff_hot, code 0 to 1), so the quantisation error stays under 3.6%. The largest step always sits at the bottom of the range.
- One run at tt took 70.7 CPU seconds of ngspice. The other corners took 47 to 83 CPU seconds, and ss_cold at 0.8 V took 72.9 including the second run of codes 0 to 3.

## Trim default

On the cells of that commit the code for 500 MHz at tt was 2. On the drawn core, with the DAC units switched off, it is 5 (508.8 MHz settled, doc/datasheet.md), and trim_default = 5 is defined once in benches/ring.py and in the SNM and jitter decks' defaults.

## Landing in codes 1 to 14

Every corner of the specification lands between codes 1 and 14 (design review finding DR-5). Interpolated in DAC units (14 + code), 500 MHz needs 16.3 units at ff_hot and 24.7 units at ss_cold, against the 15 to 28 units of codes 1 to 14. That leaves 8.7% below ff_hot and 13.6% above ss_cold. Centring both would lower the mirror ratio (ring starving width over diode width, then 5.5) by about 2%, which is well under one code step, so we left it. The settled runs later showed the ring 2 to 3% faster than the sweep, and the wider enables added about 1%, which put tt on code 1 and ff_hot near code 0. The diodes were then widened by 4% (ratio 5.3), which brought tt back to code 2 at 501.9 MHz (settled, schematic, `signoff sim signoff/edequa.toml trim --corner tt` on commit af69a94). The whole signoff run in the README gives every corner's code.

At ss_cold with 0.8 V the ring reaches only 383 MHz at code 15. Raising the mirror ratio does not close this. Exploratory runs at that condition with the starving widths scaled in a scratch copy of the netlist (not the project's cells, codes 0, 7 and 15 only, schematic) gave 433 MHz at code 15 with 1.5 times the ratio (8.3) and 459 MHz with 2 times (11). Any rise of more than about 9% takes ff_hot below code 1. The DAC also compresses at 0.8 V. An exploratory operating point at ss_cold, 0.8 V (schematic) put 11.8 uA in the pbias diode at code 0 and 20.2 uA at code 15, with pbias at 0.07 V, and the nbias copy went from 10.6 to 16.5 uA, a range of 1.55 against 2.07. The supply range of the specification starts at 0.9 V, and the only row at 0.8 V is the stretch start-up row, so this is recorded and not mended here.

## Trim range

f(15)/f(0) is 1.81 at tt, 1.38 to 1.46 at ss and 1.96 to 1.98 at ff, against 2.07 for an ideal DAC (DR-4). At tt the DAC itself spans 1.95 (16.9 to 32.8 uA in the pbias diode, exploratory operating point, schematic), so the ring gives d ln f / d ln I of about 0.89 there. At ss_cold the DAC spans 1.89 in the pbias diode and 1.81 in the nbias copy (12.9 to 24.3 uA and 12.0 to 21.7 uA), because pbias falls to 0.16 V at code 15 and the fixed units start to leave saturation. The rest of the loss at ss is the ring's own slope.

Note that the DAC gives 16.9 uA at code 0 at tt instead of the nominal 14 uA. In the same operating point the unit sinks have 0.49 to 0.60 V on their drains while the reference diode sits at 0.31 V.
