# Quadrature error under mismatch

The quadrature error is set by the devices that decide when a phase edge crosses. These are the inverters' starving devices and switches, the latch halves, and the input of each phase buffer. The buffers now invert the complementary ring node (ph0 from n3, ph90 from n2, ph180 from n1, ph270 from n4), so every rising phase edge is timed by a falling ring edge and by the pmos of the buffer's first stage. This note gives the node capacitance budget, the sensitivity of the phase spacings to each deciding device, the buffer that followed from it and the figures that are still missed.

Every figure here is from the schematic. Nothing is extracted yet.

## Node capacitance budget

The ring node capacitance was measured by frequency. A capacitor of 10 fF was added from each of n1 to n4 to ground in a scratch copy of cells/edequa.spice, and the ring was run from preset 1100 for 40 ns at a fixed code and timed from 20 ns. The effective capacitance is then C = dC f2 / (f1 - f2). The runs used the cells of commit 429ead2 (first cut) with nominal devices.

| Corner | Code | f, as drawn | f, +10 fF | Effective node capacitance | Power, as drawn |
|---|---:|---:|---:|---:|---:|
| ss_cold | 15 | 518.4 MHz | 436.2 MHz | 53.1 fF | 261.2 uW |
| tt | 4 | 501.6 MHz | 421.1 MHz | 52.3 fF | 555.2 uW |

At ss_cold the first cut reached 518.4 MHz at its top code, 3.7% above 500 MHz, so the node could take 1.9 fF more at that bias. Of the 53.1 fF, 12.1 fF is the first-cut buffer input (cin_ff of the phase_buffer bench at ss_cold). The other 41 fF is shared by the ring devices on the node (inverter switches of this stage and the next, latch switches of both halves, the preset driver), the guard and pullup_weak leg drains and the 4 fF wire estimate. That share was not split further by measurement.

More capacitance needs more starving current, and at 0.9 V slow the current buys little frequency. The frequency at code 15 rose only 2.5% for 7% more current (499.6 to 511.9 MHz, trim bench, see below), so each femtofarad costs about 5% of current there. At tt the ring picks a code for 500 MHz, so the power follows the capacitance and the buffer power. We therefore set the budget from 500 MHz at ss_cold, code 15, with the pbias diode 7% narrower:

| Share of each ring node (effective, ss_cold) | Budget | Now |
|---|---:|---:|
| ring devices, guard and pullup_weak drains, wire | 41 fF | 41 fF (unchanged) |
| phase buffer input | 15 fF | 14.1 fF |
| total | 56 fF | 55 fF (first-cut measure plus the change in bench cin) |

The new design reaches 511.9 MHz at ss_cold, code 15, which leaves about 1 fF, and draws 579.7 uW at tt. The 20 uW left under the 600 uW row would pay for about 5 fF per node at tt, but not for the current that ss_cold would then need. The budget is therefore used up.

## Sensitivity of the phase spacings

Each group of deciding devices was given a threshold offset of one Pelgrom sigma on one stage, and the shift of the four phase spacings was measured with the quadrature bench. The kit applies mismatch in sg13g2_moslv_mod_mismatch.lib as delvto with a sigma of 3.9 mV um (nmos) or 2.2 mV um (pmos) over sqrt(W L), with W the total width. The same file also draws factuo (0.5% and 0.33% um) and absolute spreads of W and L (4 nm and 2 nm), which are not in this table.

The runs used a scratch copy of the project at commit 429ead2, which is not committed. Each device had a voltage source in series with its gate. For an nmos the source lowered the gate by one sigma, for a pmos it raised it, so both were made weaker. The sources sat on stage 1 (Xs1, driving n1), on the latch half that drives n1 (XlA.Xha) and on the buffer of ph0 (Xb0, then on n1), and a deck parameter picked one device per run. The runs were `signoff sim signoff/edequa.toml quadrature --corner tt --samples 0 --at dev=0,1,...,13` and the same at ss_cold, with nominal devices. Both corners searched their own code (4 at tt, 15 at ss_cold).

By the ring's symmetry the same offset on stage k rotates the pattern of shifts, so the root sum square of the four shifts is the sigma that each spacing gets from that device type on all four stages. The table gives that figure in degrees. The phase column is the first-cut buffered phase (ring rising edges and the nmos-timed buffer), and the last column is the falling ring edges timed at vdd/2.

| Device | W/L (um) | Sigma (mV) | tt, phase | tt, falling edge | ss_cold, phase | ss_cold, falling edge |
|---|---|---:|---:|---:|---:|---:|
| inverter pmos starving XMpst | 15.4/0.3 | 1.02 | 0.40 | 0.22 | 0.18 | 0.06 |
| inverter nmos starving XMnst | 5.5/0.3 | 3.04 | 1.47 | 1.06 | 0.87 | 0.60 |
| inverter pmos switch XMpsw | 4/0.15 | 2.84 | 0.22 | 0.21 | 0.84 | 0.30 |
| inverter nmos switch XMnsw | 2.6/0.15 | 6.25 | 0.21 | 0.21 | 1.25 | 0.83 |
| latch pmos starving XMpst | 19/0.3 | 0.92 | 0.02 | 0.02 | 0.01 | 0.01 |
| latch removable pull-up XMpws | 9/0.3 | 1.34 | 0.01 | 0.01 | 0.00 | 0.00 |
| latch pmos switch XMpsw | 4/0.15 | 2.84 | 0.27 | 0.25 | 0.29 | 0.30 |
| latch nmos switch XMnsw | 1.3/0.15 | 8.83 | 0.15 | 0.14 | 0.31 | 0.11 |
| latch nmos starving XMnst | 0.78/0.3 | 8.06 | 0.73 | 0.46 | 0.49 | 0.13 |
| first-cut buffer xp1 | 2.4/0.15 | 3.67 | 0.11 | | 0.04 | |
| first-cut buffer xn1 | 2.6/0.25 | 4.84 | 0.63 | | 0.76 | |
| first-cut buffer xp2 | 4.5/0.13 | 2.88 | 0.07 | | 0.23 | |
| first-cut buffer xn2 | 3/0.2 | 5.04 | 0.03 | | 0.01 | |

| Group, root sum square | tt, phase | tt, falling edge | ss_cold, phase | ss_cold, falling edge |
|---|---:|---:|---:|---:|
| inverter | 1.55 | 1.12 | 1.75 | 1.07 |
| latch | 0.79 | 0.54 | 0.65 | 0.35 |
| buffer | 0.64 | | 0.79 | |
| all | 1.85 | 1.25 | 2.03 | 1.13 |

The main findings:
- The rising ring edges carry more than twice the variance of the falling ones at ss_cold (1.87 against 1.13 deg for the ring alone), mostly through the inverter's switches. We have not traced the mechanism.
- The inverter's nmos starving device leads at tt and stays large at ss_cold. It cannot be enlarged by width, because it sits near gm/ID of 9, where sigma(I)/I at a fixed length and current hardly depends on width. A longer device does not track the L = 0.3 um bias diode and latch: at the same W/L an L = 0.9 um device gave 1.80 to 2.49 times the current across the five corners (DC operating point against the nbias diode, scratch deck). The latch widths are fixed by the screen, so the whole nbias family cannot move to a longer length either.
- At ss_cold the inverter's nmos switch is the largest share of the falling edge. A switch twice as wide cut the quadrature error but also strengthened the inverter pull-down against the latch pull-up, and RSNM(L) fell to a few millivolts (doc/failures/quadrature-mismatch.md). It also adds capacitance to two ring nodes, outside the budget above.
- The latch matters less than its device sizes suggest (its nmos starving device has 8 mV of sigma but costs 0.13 deg on the falling edge at ss_cold).

## Phase buffer

The buffer keeps its cell name and ports and becomes three inverters. It takes the complementary ring node, so its pmos input decides the rising phase edge on a falling ring edge. Every ring node still drives exactly one buffer input, so all four nodes and all four phases see the same load.

| Device | W/L (um) | Fingers | Reason |
|---|---|---:|---|
| xp1 | 6/0.2 | 4 | 1.2 um2 for 2.0 mV of trip-point sigma; L of 0.2 um keeps the absolute L spread small |
| xn1 | 0.8/0.2 | 1 | small, so the crowbar current on the slow ring edge stays low |
| xp2 | 0.8/0.13 | 1 | weak, so the second stage trips low |
| xn2 | 3/0.2 | 2 | decides after xp1, so it sees the slope of mid1 and gets 0.6 um2 |
| xp3 | 4/0.13 | 2 | drives the 20 fF sampler gate and the tap cell |
| xn3 | 1.2/0.2 | 2 | falling output only, kept small to unload mid2 |

The phase_buffer bench now times delay_rise_ps from the falling input to the rising output, the edge that times a phase, and delay_fall_ps from the rising input. Its known-answer test uses an ideal inverting buffer with 100 ps to rising and 250 ps to falling outputs.

The sizes came from deterministic one-sigma offsets on each buffer device in the bench (scratch decks, not committed) and were checked with the bench's 12 samples. The second stage mattered more than expected at ss_cold, because the pmos first stage drives mid1 slowly at 0.9 V slow. Skewing the second stage low (large xn2, small xp2) roughly halved its share.

The falling phase edges are slow in this buffer. At ss_cold the delay to the falling output is 717 to 756 ps against 337 to 343 ps to the rising output, which makes the phases about 70% high, and its sigma is 13.7 ps. No row times the falling phase edges. A sampler that samples on the falling edge of its gate would need a different buffer.

## Results

The bias change makes the pbias diode 7% narrower than its nbias copy (XMdp 2.73 um against XMcp 2.92 um), so every starved device runs 7% above the first cut and every current ratio stays.

| Check | Limit | First cut (429ead2) | This design | Run |
|---|---|---:|---:|---|
| phase_buffer delay sigma, 12 samples, ss_cold | 1.5 ps | 3.98 ps | 2.43 ps | `signoff sim signoff/edequa.toml phase_buffer --corner ss_cold --samples 12` |
| phase_buffer delay sigma, 12 samples, ss_hot | 1.5 ps | 3.99 ps | 2.32 ps | same, `--corner ss_hot` |
| phase_buffer delay sigma, 12 samples, tt | | 2.66 ps | 1.34 ps | same, `--corner tt` |
| buffer input charge over vdd, ss_cold | | 12.1 fF | 14.1 fF | phase_buffer bench |
| buffer power, tt | | 42.6 uW | 45.8 uW | phase_buffer bench |
| trim, ss_cold | 500 MHz within range | 518.4 MHz at code 15 (40 ns run above); the trim bench stopped at code 1 (doc/failures/trim-op-ss-cold.md) | code 13 at 498.3 MHz, code 15 at 511.9 MHz | `signoff sim signoff/edequa.toml trim --corner ss_cold` |
| trim, tt | | code 4, 504.2 MHz | code 4, 498.6 MHz | `--corner tt` |
| trim, ff_hot | | code 5, 504.0 MHz | code 5, 503.8 MHz | `--corner ff_hot` |
| trim, ss_hot and ff_cold | | not run | code 11 at 501.4 MHz, code 5 at 505.3 MHz | `--corner ss_hot`, `--corner ff_cold` |
| power at tt | 600 uW | 557.5 uW | 579.7 uW | trim bench at tt |
| SNM margin, nominal, ss_cold and ss_hot | > 0 | 39.1 and 38.6 mV | 35.1 and 35.1 mV (RSNM(L) at code 15) | `signoff sim signoff/edequa.toml snm --corner ss_cold,ss_hot --samples 0` |
| SNM margin, 30 samples, ss_cold and ss_hot | sigma/mean 0.2, worst > 0 | | sigma/mean 0.182 (ss_cold), worst 19.6 mV | `signoff sim signoff/edequa.toml snm --corner ss_cold,ss_hot --samples 30` |
| quadrature error, 12 samples, ss_cold | 3 deg | 6.99 deg, 4 over 3 | | `signoff sim signoff/edequa.toml quadrature --corner ss_cold --samples 12` |
| quadrature error, 12 samples, ss_hot | 3 deg | | 3.13 deg, 1 over 3 (spacing sigma 1.38 deg) | same, `--corner ss_hot` |
| quadrature error, 12 samples, tt | 3 deg | | 3.33 deg, 2 over 3 (spacing sigma 1.31 deg) | same, `--corner tt` |
| quadrature error, 60 samples, ss_cold | 3 deg | 5.95 deg, 19 over 3 (as recorded on signoff/pending) | 5.45 deg, 16 over 3 | `signoff sim signoff/edequa.toml quadrature --corner ss_cold --samples 60` |

The quadrature row is still missed (doc/failures/quadrature-mismatch.md). In the sensitivity table the inverter's nmos starving device leads at tt. The fast corners were not run with mismatch on this design.

## Where the quadrature error comes from now

The quadrature bench saves the ring nodes next to the phases, so a run can be split into its ring and buffer parts. Over the 60 samples of the ss_cold run above, the sigma of the phase spacings (all samples, all four spacings) was 1.68 deg. The ring's own edges, timed at one level, gave:

| Level on the ring edge | 0.3 V | 0.45 V | 0.6 V |
|---|---:|---:|---:|
| falling edges, spacing sigma (deg) | 1.40 | 1.09 | 0.98 |
| rising edges, spacing sigma (deg) | 2.43 | 2.53 | 2.00 |
| phases minus the falling edges at that level (deg) | 0.64 | 0.82 | 1.00 |

The first-cut buffer timed the phases on the rising edges, which carry 2.4 to 2.5 deg here before any buffer mismatch. The new buffer trips near 0.3 V on the falling edge at 0.9 V slow (the pmos turns on only below vdd - |Vtp|), where the ring edge has already slowed, and there the ring carries 1.40 deg and the buffer adds about 0.64 deg. The same offsets timed at 0.3 V give the inverter's nmos switch 1.02 deg and its nmos starving device 0.83 deg of the ring's 1.39 deg. Those two devices and the buffer's own share are what is left, and none of them fits in the node and power budget above.
