# Guard step and pull-up screen

The guard screen slows the latch write by a fixed step. One step must leave every corner running, and two steps must halt the ring at ss, 0.9 V, 27 C. A part whose write margin has shrunk by about one step then halts at test with one step. The pull-up screen does the same for the starts from 1010 and 0101, which rest on the latch pull-up Lp beating the inverter pull-down In.

## Mechanism

Each latch half carries two guard legs, one for guard and one for guard2. A leg is a whole parallel path on each side, with its enable at the rail, its starving device from pbias or nbias, and its own switch at the output:

| Leg | Enable | Starving device | Switch |
|---|---|---|---|
| pull-up | 9 um, gate en_kb | wgp = 6 um, l = 0.3 um | 2 um, gate gp |
| pull-down | 6 um, gate en_k | wgn = 3 um, l = 0.3 um | 1.5 um, gate gn |

The switches follow a gated copy of the other node, inb = NAND(in, any), where any is high only while a guard pin is high. In mission mode every guard switch is off and static, so the guard legs put only their switch drains on the ring node. guard_control takes the guard pins with nodeset, so the preset drivers never fight a leg.

pullup_weak turns off the removable part of the main pull-up, a 9 um starving device of the 28 um total, at the rail behind the main switch. Its enable is 1.17 times as wide, the width ratio of the pbias diode's enable.

The first cut joined its guard pull-up legs at the half's starving node, behind the main pull-up switch. At 0.9 V slow that switch is in triode and carries less than In, so no leg added to Lp and the write went through from the In side (doc/write_probe.md). That is why no fixed step fitted both guard rows there (doc/failures/guard-step-window.md).

## Step in the SNM stage

One guard step at n1 = vdd/2 adds pull-down with n3 high and pull-up with n3 low. The snm bench measures both as currents in units of the n1 inverter's own current (the mean of its pull-up and pull-down at that point), and the shift of RSNM(L) against a baseline sweep with the pin low. RSNM(H) and WSNM read the scan's rails with one step, so they cannot show the step.

Schematic, nominal, codes 0, 3 and 15, from `signoff sim signoff/edequa.toml snm --corner C --at guard_steps=1` and `--at pullup_weak=1` on the cells of commit 429ead2 with 1 mV sweeps. The committed deck's 5 mV sweeps read the same figures within 0.2 mV at ss_cold.

| Condition | Guard pull-down | Guard pull-up | RSNM(L) shift, guard (mV) | pullup_weak pull-up removed | RSNM(L) shift, pullup_weak (mV) | RSNM(L) with pullup_weak (mV, worst code) |
|---|---|---|---|---|---|---|
| tt | 0.597 to 0.605 | 0.366 to 0.384 | 96 to 125 | 0.389 to 0.498 | 71 to 97 | 120 |
| ss_cold | 0.594 to 0.613 | 0.388 to 0.401 | 72 to 78 | 0.157 to 0.318 | 27.5 to 37.8 | 11.6 |
| ss_hot | 0.589 to 0.609 | 0.395 to 0.415 | 87 to 95 | 0.155 to 0.298 | 29.8 to 42.7 | 8.8 |
| ff_cold | 0.602 to 0.615 | 0.357 to 0.374 | 104 to 121 | 0.483 to 0.503 | 90 to 168 | 190 |
| ff_hot | 0.596 to 0.608 | 0.361 to 0.379 | 125 to 138 | 0.467 to 0.509 | 84 to 141 | 162 |
| ss at 27 C | 0.592 to 0.614 | 0.391 to 0.405 | 79 to 85 | 0.153 to 0.304 | 28.7 to 40.0 | 7.5 |

The guard step is the same fraction of the inverter current at every corner and code within 5%, because the legs and the inverter are starved from the same mirrors through devices of the same length. The rows guard_step_pulldown (0.45 to 0.75) and guard_step_pullup (0.28 to 0.52) hold it from both sides at every corner, so a missing leg, half a step or legs wired to guard2 fail. The pullup_weak step shrinks at the slow corners and high codes, where the main pull-up switch limits the current, so its RSNM(L) shift is bounded separately at the slow corners (22 to 60 mV, where half the step reads below 22 mV) and at the others (45 to 250 mV). With twice the pullup_weak step RSNM(L) is -900 mV (no 1010 or 0101 state at any noise voltage) at every code at ss_cold and ss_hot, so the step screens a pull-up one step weaker than drawn.

## Full ring

The guard bench finds its trim code with the guard off, raises the guard pins, times the preset runs from the guarded frequency and runs all 16 presets. Schematic, nominal, `signoff sim signoff/edequa.toml guard --corner C --at guard_steps=N` on commit 5a8d0ef:

| Condition | Steps | Code | Guarded frequency | Started | Halted | Held levels |
|---|---|---|---|---|---|---|
| tt | 1 | 4 | 163 MHz | 16 | 0 | |
| ss_cold | 1 | 15 | 183 MHz | 16 | 0 | |
| ss_hot | 1 | 10 | 183 MHz | 16 | 0 | |
| ff_cold | 1 | 5 | 156 MHz | 16 | 0 | |
| ff_hot | 1 | 5 | 173 MHz | 16 | 0 | |
| ss_cold at 27 C | 1 | 12 | 183 MHz | 16 | 0 | |
| ss_cold at 27 C | 2 | 12 | | 0 | 16 | 0.134 V low, 0.741 V high |

On the schematic one step takes the ring to about a third of its speed. On the drawn core the guarded ring at 0.9 V slow leaves its preset at about 400 MHz and settles at 81 to 89 MHz (ss at 27 C and ss_hot), so the guarded self-test bound was lowered from 100 MHz to 40 MHz (doc/failures/selftest-guarded-bound.md). Two steps halt every state at ss with 27 C, with the low node of each latch held 0.134 V off the rail, so the ratioed halt of the review is what the bench sees. The startup bench with pullup_weak high started all 16 states at ss_cold and ss_hot, with noise at 0, 0.3 and 3 times its estimate and at 0.8 V. The self-test itself was not run with pullup_weak high.
