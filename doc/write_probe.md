# Write from the In side at 0.9 V slow

At ss with 27 C the first cut's WSNM stayed positive at four guard steps. We repeated the DC probe behind that finding on the project's own SNM stage: a scratch copy of the snm deck whose control block was replaced by two operating points at code 9, with the WSNM inputs (the n1 inverter pulling n1 down), n3 of copy A forced to 0 V and then 0.1 V, and n1 left free. Each run is `signoff sim signoff/edequa.toml snm --corner ss_cold --at temp=27` on the schematic, nominal, in a scratch copy of the named commit. The control block is not committed.

## First cut (3562496)

| Case | n1 at n3 = 0 V | n1 at n3 = 0.1 V |
|---|---|---|
| as drawn | 0.673 V | 0.246 V |
| four guard steps (guard_steps 2, legs doubled) | 0.713 V | 0.358 V |
| latch pull-up switch four times wider | 0.813 V | 0.796 V |

With n3 at 0 V the pull-up path of the n1 half carries 91.7 uA, the same as the n1 inverter's pull-down. The pull-up switch has 0.172 V across it against a Vdsat of 0.315 V and the starving device 0.055 V against 0.241 V, so both are in triode. The inverter's switch is saturated (0.503 V against 0.218 V). With n3 at 0.1 V the latch switch starts to turn off, its current falls to 82.6 uA and n1 drops to 0.246 V, under the n3 half's trip point. Four guard steps moved n1 only to 0.713 and 0.358 V, because the first cut's guard pull-up legs joined the half at the starving node, behind the triode switch, and carried 13.6 uA each. A switch four times wider alone held n1 at 0.813 and 0.796 V. The review's figures (0.67, 0.24, 0.71, 0.35, 0.81 and 0.80 V) are reproduced within 10 mV.

## Present design (guard legs with their own switches)

| Case | n1 at n3 = 0 V | n1 at n3 = 0.1 V | Guard pull-up leg current |
|---|---|---|---|
| no guard step | 0.665 V | 0.235 V | none |
| one guard step | 0.753 V | 0.680 V | 22.7 and 28.2 uA |
| two guard steps | 0.792 V | 0.766 V | 18.4 and 21.4 uA per leg |

Each guard pull-up leg now reaches n1 through its own 2 um switch. With one step and n3 at 0.1 V the leg's switch has 0.109 V across it and still carries 28.2 uA, so the high node stays at 0.680 V, well above the trip point, and the write rests on Ip against Ln at this condition as at the other corners. Without a step the latch is written from the In side as in the first cut, which is what a healthy ring wants in mission mode.
