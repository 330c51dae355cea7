# Trim sweep timed the ring before the bias had settled

## What was seen

The trim bench chose code 2 at tt with 503.7 MHz, while the self-test at the same code counted 103, which is 514.8 MHz over the counting window (schematic).

## Cause

The sweep timed three periods right after the release. The ring then still speeds up for some tens of nanoseconds while the bias settles: 503.5 MHz just after release, 510.4 MHz at 20 ns and 514.8 MHz from 100 ns on, in the self-test trace. A best code chosen this way can sit one code from the true best, and the printed error is about 2% too small.

## Fix

The trim bench runs the sweep's best code and its two neighbours again to 80 ns and times them from 60 ns, and adds codes until the best of those runs has a run on each side. Its figures come from those runs. A first version ran only the two neighbours, and at ss_cold it chose code 10 at 510.5 MHz while code 9 gives 500.2 MHz, because the settled ring is two codes faster there (whole signoff run on commit dabacac, then `signoff sim signoff/edequa.toml trim --corner ss_cold`, schematic). The self-test bench times its search runs from 60 ns as well. The ring benches still search in 14 ns runs, which their rows do not depend on.
