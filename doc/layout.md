# ring_core layout

The core is drawn by `layout/ring_core.py`, a KLayout script that places the kit's own nmos and pmos PCells and writes `build/ring_core.gds` (`make layout`). Every width, length and finger count comes from `cells/ipi_inverter.spice` and `cells/cross_latch.spice` through `layout/netlist.py`, so a resized device in a cell netlist reaches the layout on the next build. A device that the floorplan does not place, or a net without a track, stops the script.

![ring_core layout](ring_core_layout.png)

The picture is the GDS of commit 39df3ee, drawn with the kit's layer properties by `layout/picture.py build/ring_core.gds doc/ring_core_layout.png`.

## Floorplan

Four identical stage tiles form a two-by-two array with S1 and S2 below and S4 and S3 above. S2 is S1 mirrored about the vertical axis, S4 is S1 mirrored about the horizontal axis and S3 is mirrored about both, so every gate keeps its orientation. Each tile outline is a 59.2 um square (prBoundary). The devices fill 59.2 um by 32.8 um of it, next to the array centre.

- The centre holds the ring and latch wires. Each tile brings its ring node (out), its inverter input (in) and its latch input (lat) to pins on the tile diagonal, 2.1, 3.5 and 4.9 um from the array centre.
- The wires of n1 (S1 out to S2 in, and S1 out to S3 lat) are drawn once and turned by quarter turns for n2, n3 and n4, horizontal on Metal5 and vertical on Metal4. Every node then gets the same wire, and the two latch wires run across the centre between diagonally opposite tiles. With the horizontals on Metal4 instead, n1 and n3 carried 0.46% more than n2 and n4, against 0.07% this way round.
- Global nets cross the vertical axis on their own tracks. Links in the margin left of S1 and S4 join the two rows of tiles (Metal2 for vdd, vss and the Metal1 nets, Metal4 for the others).
- guard_control is a small band of its own left of the links, outside the tiles.
- A row of nmos dummies lies under the outer substrate tie of every tile, and every device row ends in a dummy at both sides. Together they ring the array. All terminals of a dummy are tied to its rail, so LVS drops it.

## Tile

A tile holds ipi_inverter k and the latch half that drives nk, with its guard legs, its pullup_weak part and its two gating NANDs (42 devices). The 14 devices that touch a ring node (the ten drains on out, the gates on in and lat, and the guard NAND that reads lat) form the ring cluster at the tile corner next to the array centre. The other 28 form the main band to its left.

| Part | Contents |
|---|---|
| main band, n row | 13 nmos and two dummies on a substrate tie and vss rail, the tie running on under the cluster to the tile corner |
| main band, channel | 10 track rows, Metal1 for nets that only the n row reaches, Metal5 for nets that only the p row reaches, Metal3 for the others |
| main band, p row | 15 pmos and two dummies in one well, under a well tie and vdd rail |
| strip, 6.1 um | vdd and vss straps from the main band to the cluster, and one jog for every net that the cluster shares with the main band |
| ring cluster, 15.7 um by 15.1 um | 7 pmos below and 7 nmos above, each row with its dummies, 0.8 um apart, a 4-row channel of ring tracks between the rows, and a band of inner tracks behind each rail |

In the main band every device has a poly bar and gate contact on its rail side and one column per strip towards the channel (Metal2 from the n row, Metal4 from the p row). Sources on a rail are strapped to it in Metal1, and every device meets the channel with its activ edge.

The cluster sits above the main channel, so the global tracks pass beneath it to the array axis. Its channel holds only the three ring nets on Metal3: out next to the p row, then a spare row, in and lat. Every other net of a cluster device leaves its row through the rail side on a Metal2 column, crosses the rail and the tie, and ends on a Metal1 or Metal3 track behind it (0.42 um pitch). These inner tracks run left to the strip, where a Metal2 or Metal4 jog takes each one down to its track in the main channel. A device therefore brings only its drain on out and its gate on in or lat into the channel, and no source column runs beside a drain column.

The two rows are matched slot by slot, each slot as wide as the wider of its pmos and nmos, and every device sits at the right end of its slot. The gates of a pmos and nmos pair on in or lat then share one straight column through the channel, and the out drains of a pair share one column as well. A gate on in or lat has its poly bar on the channel side, 0.15 um wide between the fingers, and its contact right of the device, towards the pins. The single-finger lat switch takes out on its left strip, away from that contact. The two guard legs of a row share one drain strip, the second one mirrored, so together they look like a two-finger device with out in the middle. The ring tracks on Metal3 pass over the via pads of the rows, so the activ edges of the two rows are only 2.4 um apart.

| Slot, left to right | pmos | nmos | Nets in the channel |
|---|---|---|---|
| 1 | l.Xin.XMpb | l.Xin.XMnb | none |
| 2 | i.XMpd2 | i.XMnd2 | out |
| 3 | l.XMpg1w and l.XMpg2w, one drain strip | l.XMng1w and l.XMng2w, one drain strip | out |
| 4 | l.XMpsw | l.XMnsw | out, lat |
| 5 | l.Xin.XMpa | l.Xin.XMna | lat |
| 6 | i.XMpsw | i.XMnsw | out, in |

The tracks run right to Metal3 stubs 3.8 and 1.5 um beyond the tile corner for out and in, and 1.0 um inside it for lat, where the stub passes over the dummies at the end of the rows. Each stub rises past the n row and its inner tracks, and a short Metal3 jog at the top brings it to its pin. The p row's vdd rail is strapped to the main band's vdd rail in the strip, and the n row's vss rail, above that row, is strapped down the strip to the tile's vss rail.

## Results

The layout script of commit 39df3ee was checked by `signoff run -j 1 signoff/ring_core.toml` (SIGNOFF PASS) and by `make layout-rules`, which runs `signoff extract signoff/ring_core.toml ring_core` and then `layout/rules.py` on the GDS and on that extraction (the netlist that signoff simulates).

| Check | Outcome |
|---|---|
| kit DRC deck | 0 errors |
| LVS against cells/ring_core.spice | match |
| extraction, parasitics "c" | done, 576 devices with dummies |
| area | 21363 um2 (limit 25000) |
| LU.b, largest distance from N+ activ to a substrate tie | 8.55 um (limit 20) |
| Metal1 beside lines wider than 0.3 um, run above 1 um | 0.32 um (limit 0.22) |
| Metal2 beside lines wider than 0.39 um, run above 1 um | 0.40 um (limit 0.24) |
| Metal4 and Metal5 beside lines wider than 0.39 um | 1.20 um (limit 0.24) |
| lines wider than 10 um, TopMetal2 | none drawn |
| planted fault (one via of the n3 latch wire dropped) | LVS fails |
| core_run at code 15, lowest frequency of the five corners | 477.9 MHz at ss_cold (limit 250) |
| core_run at code 15, smallest swing of n1 to n4 | 92.1% at ff_hot (limit 90) |

The extracted wiring capacitance of each ring node, summed over its coupling to every other net, is given below for each commit of the layout script (extracted layout, `make layout-rules`). n3 equals n1 and n4 equals n2 in every row.

| Commit | Layout | n1 | n2 | Spread over the mean (limit 0.5%) |
|---|---|---|---|---|
| 006719e | ring devices at the inner end of the rows | 36.625 fF | 36.601 fF | 0.066% |
| 8ba34d7 | ring cluster | 27.957 fF | 27.894 fF | 0.225% |
| 4752f76 | the same, stubs spread | 27.175 fF | 27.106 fF | 0.252% |
| 181a76c | the same, gates on the channel side | 26.568 fF | 26.500 fF | 0.258% |
| e3fc927 | only ring nets in the cluster channel, inner nets behind the rails | 19.463 fF | 19.401 fF | 0.322% |
| cf947a0 | rows matched slot by slot, one in and one lat track, ring tracks on Metal3 | 15.402 fF | 15.340 fF | 0.408% |
| e409109 | 0.8 um between cluster devices | 15.203 fF | 15.140 fF | 0.413% |
| 8ba3034 | p row below, n row above | 14.993 fF | 14.932 fF | 0.409% |
| e984dce | lat switch drain on its far strip | 14.425 fF | 14.364 fF | 0.425% |
| a8e872b | ring tracks over the via pads | 13.327 fF | 13.266 fF | 0.460% |
| 6cef429 | centre horizontals on Metal5 | 13.264 fF | 13.255 fF | 0.066% |
| 47af5ef | inner tracks at 0.42 um, stubs moved | 13.067 fF | 13.058 fF | 0.071% |
| 665d6f3 | thin gate bars on the ring gates | 12.956 fF | 12.947 fF | 0.071% |
| 39df3ee | guard legs share their drain strip | 12.520 fF | 12.511 fF | 0.074% |

Of the 12.52 fF on n1 (commit 39df3ee), 3.8 fF is to the substrate and vss, 0.9 fF to vdd, 4.4 fF to the other ring nodes, 3.4 fF to inner nets of the tiles and 0.05 fF to the global nets. The inner nets are almost all sources beside the drain strips inside the PCells. We split n1 at its pins (the stacks from the stubs to the centre wires left out in a copy of the script, extracted by Magic alone) to see where it sits:

| Part of n1 | Capacitance |
|---|---|
| out track, stub, columns and drains in S1 | 5.99 fF |
| lat track, stub, columns and gates in S3 | 2.54 fF |
| in track, stub, column and gates in S2 | 2.14 fF |
| centre wires | 1.40 fF |
| pin stacks and the rest | 0.45 fF |

Of the 5.99 fF in S1, 3.2 fF is to the sources beside the drain strips, 1.2 fF to the substrate, 0.3 fF to vdd and 1.1 fF to the in and lat wires of the same tile. Sharing the drain strip of the guard legs also shrinks the drain area of those four devices in the extraction (0.285 um2 instead of 0.51 um2 for each nmos leg), which lightens the node beyond the wiring figure.

## Ring on the extracted core

The core is simulated as extracted in every bench of signoff/edequa.toml that holds it, in the reduced form of `build/ring_core_reduced.spice` since commit bcbaff6. The schematic lost its estimated wire loads of 4 fF per ring node, and the layout of commit 39df3ee puts 12.5 fF on each.

| Run | Commit | Core | Trim code | Frequency |
|---|---|---|---|---|
| `signoff sim signoff/edequa.toml quadrature --corner tt --samples 0` | 429ead2 | schematic with wire estimates | 4 | 502.8 MHz, 0.023 deg |
| `make demo` (the same bench at tt with the probe names of the extracted core) | fcabd6e | extracted | 15 | 499.5 MHz, 0.242 deg |
| `signoff sim signoff/ring_core.toml core_run --corner ss_cold` | 006719e | extracted | 15 (fixed) | 335.3 MHz |
| the same | 8ba34d7 | extracted | 15 (fixed) | 376.8 MHz |
| the same | 4752f76 | extracted | 15 (fixed) | 380.9 MHz |
| the same | 181a76c | extracted | 15 (fixed) | 383.7 MHz |
| the same | e409109 | extracted | 15 (fixed) | 444.4 MHz |
| the same | 8ba3034 | extracted | 15 (fixed) | 444.6 MHz |
| the same | 665d6f3 | extracted | 15 (fixed) | 465.7 MHz |
| the same | 39df3ee | extracted | 15 (fixed) | 477.9 MHz |
| `signoff sim signoff/edequa.toml trim --corner ss_cold` | 006719e | extracted | 15 (best) | 343.8 MHz, error 31.24% (limit 5%) |
| the same with `--samples 0`, patience 3 | 4752f76 | extracted | 15 (best) | 390.4 MHz, error 21.92% |
| the same | 181a76c | extracted | 15 (best) | 393.3 MHz, error 21.34% |
| `signoff sim signoff/edequa.toml trim --corner ss_cold --samples 0` | e409109 | reduced extraction | 15 (best) | 455.5 MHz, error 8.90% |
| the same | e984dce | reduced extraction | 15 (best) | 463.2 MHz, error 7.36% |
| the same | 0e883de | reduced extraction | 15 (best) | 474.5 MHz, error 5.11% |
| the same | 665d6f3 | reduced extraction | 15 (best) | 477.3 MHz, error 4.55% |
| the same | 39df3ee | reduced extraction | 15 (best) | 489.9 MHz, error 2.02% |
| `signoff sim signoff/edequa.toml trim --corner ss_hot --samples 0` | 665d6f3 | reduced extraction | 15 (best) | 493.6 MHz, error 1.28% |
| the same | 39df3ee | reduced extraction | 14 (best) | 501.4 MHz, error 0.28% |

On the shared machine the trim bench overran its 20 minutes once, so the runs of commits 4752f76 and 181a76c went through a scratch configuration that includes signoff/edequa.toml and only sets patience = 3. The runs on the reduced extraction needed no such setting. The bias DAC, phase buffers and loads stay schematic in that bench. Commit 0e883de has the layout script of commit 6cef429.

The trim bench at tt picks the code nearest 500 MHz and reports the power of the whole IP there (`signoff sim signoff/edequa.toml trim --corner tt --samples 0`, reduced extraction, limit 600 uW):

| Commit | Code | Frequency | Power |
|---|---|---|---|
| 76710ca (CI run, extracted core) | 10 | not recorded | 652.5 uW |
| 8ba3034 | 6 | 496.5 MHz | 612.2 uW |
| e984dce | 6 | 504.6 MHz | 615.7 uW |
| 0e883de | 5 | 494.5 MHz | 600.2 uW |
| 665d6f3 | 5 | 496.4 MHz | 602.5 uW |
| 39df3ee | 5 | 508.8 MHz | 607.2 uW |

At a fixed code the power grows with the frequency, so a lighter node no longer lowers it once the code stops falling. Interpolated between the last three rows, code 5 at 500 MHz draws about 604 uW.

With 12.5 fF per node and the shared guard-leg drains, the top code brings the ring within 2.1% of 500 MHz at 0.9 V and -20 C (doc/failures/layout-node-capacitance.md). The quadrature deck had to name the two stage-1 nets of its enable-drop measure as the flat extracted netlist does (doc/failures/extracted-probe-names.md). The snm bench stays on the schematic by design (`signoff sim signoff/edequa.toml snm --corner tt --samples 0`: margin 190.6 mV, schematic).

Not run on commit 39df3ee: the whole `signoff run` of signoff/edequa.toml, `make demo`, the trim bench at ff_cold and ff_hot, the benches other than trim and core_run, and mismatch samples.
