# Guard step

The guard pin switches one extra starved leg onto each latch pull-down and pull-up, and guard2 a second. Each leg strengthens the latch, and the write of the ring rests on the inverter pull-up Ip beating the latch pull-down Ln. One step must leave every corner running, and two steps must halt the ring at ss, 0.9 V, 27 C. The step therefore has to fit inside the WSNM margin at the corner where that margin is smallest, and two steps have to exceed it at ss with 27 C.

In the first cut each guard leg on the pull-down is a 2.4 um starving device behind a 2 um enable, about 0.54 Ip at tt, and each leg on the pull-up is a 4.6 um starving device behind a 4 um enable, about 0.3 In. The latch itself has Ln/Ip of about 0.2 and Lp/In of about 1.4.

## Method

benches/guard_step.py runs the snm bench (the SNM stage, schematic, nominal devices) through `signoff sim --samples 0` and reads its WSNM at codes 0, trim_default (2) and 15. It sweeps two axes and bisects each to where WSNM turns negative:

- guard steps, from 0 to 4 in steps of one and then to 0.1 step, by scaling the guard legs' widths (a fractional step is one leg scaled down, more than two steps are both legs scaled up);
- the latch pull-down width wln alone, from 1 to 16 times its own width in steps of two, then to 0.25.

The first axis is the margin in units of the guard step, and the second in units of the latch's own pull-down strength.

```
python3 benches/guard_step.py --out build/guard_step --jobs 2
```

## Results

Schematic, from the run above on commit 877aff1, 36 snm runs in all. WSNM is +vdd where the old state does not exist at any noise voltage in the scan.

| Condition | Code | WSNM at 0, 1, 2 steps (mV) | WSNM zero (steps) | WSNM zero (pull-down widths) |
|---|---:|---|---:|---:|
| ff_cold | 0 | 1320, 1320, -127 | 1.72 | above 16 |
| ff_cold | 2 | 1320, 1320, -111 | 1.72 | above 16 |
| ff_cold | 15 | 1320, 1320, 12 | 2.03 | 14.1 |
| ss_cold at 27 C | 0 | 900, 900, 171 | above 4 | above 16 |
| ss_cold at 27 C | 2 | 900, 900, 187 | above 4 | above 16 |
| ss_cold at 27 C | 15 | 900, 900, 253 | above 4 | above 16 |

At ss with 27 C the WSNM is still 86, 107 and 187 mV at four steps (codes 0, 2 and 15), and 114, 135 and 279 mV at 15 times the pull-down width.

## One step does not fit both rows

One step fits inside the WSNM margin at every code at ff_cold, with 0.72 step to spare. Two steps halt the SNM stage at ff_cold, but not at ss with 27 C, where the margin is more than twice as large in the same units. A step that halted the ring at ss with 27 C would have to be more than 2 of today's steps, and that takes the write past its boundary at ff_cold with one step. So no fixed step of this guard mechanism meets both guard rows.

The full ring agrees. `signoff sim signoff/edequa.toml guard --corner ss_cold` on commit 679a61b (schematic) started all 16 preset states with two steps at 27 C, at 437 MHz against about 504 MHz with the guard off, so guard_twice_halts is missed with 16 started states (its limit is 0). At tt with two steps the ring neither ran nor halted: the nodes crept between 0.25 V and 0.95 V for tens of nanoseconds before each flip, so that run printed no count. The guard_start rows are met at tt and ss_cold.

The sweep above ran before the latch pull-up was raised from 16.8 to 28 um (doc/failures/latch-pullup-ss.md). With the 28 um pull-up, single SNM-stage runs (nominal, schematic, a scratch copy equal to commit dabacac) gave at ff_cold a saturated WSNM with one step and -148, -124 and -13 mV with two steps (codes 0, 3 and 15), and at ss with 27 C 163, 185 and 236 mV with two steps. The whole signoff run on commit dabacac again started all 16 states with two steps at ss_cold with 27 C. The conclusion stands.

We did not weaken the latch to make the step fit. Two exploratory SNM-stage runs on a scratch copy of the cells (ss_cold at 27 C, two steps, schematic) tested whether the step is lost in a series device of the pull-down leg:

| Change in the scratch copy | WSNM at codes 0, 2, 15 (mV) |
|---|---|
| none | 171, 187, 253 |
| latch pull-down switch 4 times wider (10.4 um) | 158 at code 15, the worst code |
| guard pull-down enables 4 times wider (8 um) | 151, 165, 228 |

Neither closes the margin, so the step is not lost in a narrow series device. Scaling the pull-down alone saturates as well, and the write then rests on the other side of the latch, where the inverter pull-down In works against the pull-up Lp. The guard legs strengthen Lp with each step, so how much of the ss margin sits on that side is not yet known. The guard mechanism and the latch ratios are to be chosen again from the design margin diagram, which is not built yet. guard_twice_halts and the own row guard_twice_halted_states stay on signoff/pending until then.
