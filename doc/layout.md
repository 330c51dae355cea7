# ring_core layout

The core is drawn by `layout/ring_core.py`, a KLayout script that places the kit's own nmos and pmos PCells and writes `build/ring_core.gds` (`make layout`). Every width, length and finger count comes from `cells/ipi_inverter.spice` and `cells/cross_latch.spice` through `layout/netlist.py`, so a resized device in a cell netlist reaches the layout on the next build. A device that the floorplan does not place, or a net without a track, stops the script.

![ring_core layout](ring_core_layout.png)

The picture is the GDS of commit 181a76c, drawn with the kit's layer properties by `layout/picture.py build/ring_core.gds doc/ring_core_layout.png`.

## Floorplan

Four identical stage tiles form a two-by-two array with S1 and S2 below and S4 and S3 above. S2 is S1 mirrored about the vertical axis, S4 is S1 mirrored about the horizontal axis and S3 is mirrored about both, so every gate keeps its orientation. Each tile outline is a 63.5 um square (prBoundary). The devices fill 63.5 um by 35.5 um of it, next to the array centre.

- The centre holds the ring and latch wires. Each tile brings its ring node (out), its inverter input (in) and its latch input (lat) to pins on the tile diagonal, 2.1, 3.5 and 4.9 um from the array centre.
- The wires of n1 (S1 out to S2 in, and S1 out to S3 lat) are drawn once and turned by quarter turns for n2, n3 and n4, horizontal on Metal4 and vertical on Metal5. Every node then gets the same wire, and the two latch wires run across the centre between diagonally opposite tiles.
- Global nets cross the vertical axis on their own tracks. Links in the margin left of S1 and S4 join the two rows of tiles (Metal2 for vdd, vss and the Metal1 nets, Metal4 for the others).
- guard_control is a small band of its own left of the links, outside the tiles.
- A row of nmos dummies lies under the outer substrate tie of every tile, and every device row ends in a dummy at both sides. Together they ring the array. All terminals of a dummy are tied to its rail, so LVS drops it.

## Tile

A tile holds ipi_inverter k and the latch half that drives nk, with its guard legs, its pullup_weak part and its two gating NANDs (42 devices). The 14 devices that touch a ring node (the ten drains on out, the gates on in and lat, and the guard NAND that reads lat) form the ring cluster at the tile corner next to the array centre. The other 28 form the main band to its left.

| Part | Contents |
|---|---|
| main band, n row | 13 nmos and two dummies on a substrate tie and vss rail |
| main band, channel | 10 track rows, Metal1 for nets that only the n row reaches, Metal5 for nets that only the p row reaches, Metal3 for the others |
| main band, p row | 15 pmos and two dummies in one well, under a well tie and vdd rail |
| strip, 6.1 um | vdd strap from the main band to the cluster, and one jog for every net that the cluster shares with the main band |
| ring cluster, 20.1 um by 18.0 um | 7 nmos and 7 pmos with dummies, 1.2 um apart, over its own substrate tie and under its own well tie, with a 17-row channel between them |

In the main band every device has a poly bar and gate contact on its rail side and one column per strip towards the channel (Metal2 from the n row, Metal4 from the p row). Sources on a rail are strapped to it in Metal1, and every device meets the channel with its activ edge.

The cluster sits above the main channel, so the global tracks pass beneath it to the array axis. Both of its rows use Metal2 columns without via stacks, and its devices have their gate bar and contact on the channel side, so no gate column runs through a row. Its channel is split in two halves so that the columns of the two rows never meet: the n row reaches the lower half and the p row the upper half, with Metal1 and Metal3 tracks in each. Every ring node has a Metal1 track next to each row. A stub on Metal3 in the gap beside the cluster joins the two tracks and rises to the pin. The three stubs of a tile stand 2.0 and 2.3 um apart, wider than their pins, and a short Metal3 jog at the top brings each one to its pin. The inner nets of the cluster (sources of the switches and guard legs, the guard gates, inb, any, nodeset and nsb) run left to the strip, where a Metal2 or Metal4 jog takes each one down to its track in the main channel. The cluster's vss rail is strapped down to the tile's vss rail at both ends of its n row.

## Results

The layout script of commit 181a76c was checked by `signoff run signoff/ring_core.toml --only faults,drc,lvs,pex` and by `make layout-rules`, which runs `signoff extract signoff/ring_core.toml ring_core` and then `layout/rules.py` on the GDS and on that extraction (the netlist that signoff simulates).

| Check | Outcome |
|---|---|
| kit DRC deck | 0 errors |
| LVS against cells/ring_core.spice | match |
| extraction, parasitics "c" | done, 592 devices with dummies |
| area | 23968 um2 (limit 25000) |
| LU.b, largest distance from N+ activ to a substrate tie | 13.46 um (limit 20) |
| Metal1 beside lines wider than 0.3 um, run above 1 um | 0.32 um (limit 0.22) |
| Metal2 beside lines wider than 0.39 um, run above 1 um | 0.40 um (limit 0.24) |
| Metal4 and Metal5 beside lines wider than 0.39 um | 1.20 um (limit 0.24) |
| lines wider than 10 um, TopMetal2 | none drawn |
| planted fault (one via of the n3 latch wire dropped) | LVS fails |

The extracted wiring capacitance of each ring node, summed over its coupling to every other net, is given below (extracted layout, `make layout-rules`). The first column is the layout with the ring devices at the inner end of the rows, the second the ring cluster, the third the cluster with spread stubs and the last its gates moved to the channel side.

| Node | 006719e | 8ba34d7 | 4752f76 | 181a76c |
|---|---|---|---|---|
| n1 | 36.625 fF | 27.957 fF | 27.175 fF | 26.568 fF |
| n2 | 36.601 fF | 27.894 fF | 27.106 fF | 26.500 fF |
| n3 | 36.625 fF | 27.957 fF | 27.175 fF | 26.568 fF |
| n4 | 36.601 fF | 27.894 fF | 27.106 fF | 26.500 fF |
| spread over the mean (limit 0.5%) | 0.066% | 0.225% | 0.252% | 0.258% |

Of the 26.6 fF on n1 (commit 181a76c), 8.4 fF is to the rails and the substrate, 6.3 fF to the other ring nodes, 11.8 fF to inner nets of the tiles and 0.1 fF to the global nets. We split n1 at its stubs (vias left out in a copy of the script, extracted by Magic alone) to see where it sits:

| Part of n1 | Capacitance |
|---|---|
| centre wires and the three stubs | 5.2 fF |
| out tracks, columns and drains in S1 | 12.1 fF |
| lat tracks, columns and gates in S3 | 5.7 fF |
| in tracks, columns and gates in S2 | 3.5 fF |

The bare PCells of the ten drains on a node carry 3.6 fF between their drain and source strips, so the rest is wiring. Much of it is the per-strip column scheme, where each drain column runs at 0.31 um beside the source columns of its own device, and the three parallel stubs of every tile.

## Ring on the extracted core

The core is simulated as extracted in every bench of signoff/edequa.toml that holds it. The schematic lost its estimated wire loads of 4 fF per ring node, and the layout puts more than six times as much on each.

| Run | Commit | Core | Trim code | Frequency |
|---|---|---|---|---|
| `signoff sim signoff/edequa.toml quadrature --corner tt --samples 0` | 429ead2 | schematic with wire estimates | 4 | 502.8 MHz, 0.023 deg |
| `make demo` (the same bench at tt with the probe names of the extracted core) | fcabd6e | extracted | 15 | 499.5 MHz, 0.242 deg |
| `signoff sim signoff/ring_core.toml core_run --corner ss_cold` | 006719e | extracted | 15 (fixed) | 335.3 MHz |
| the same | 8ba34d7 | extracted | 15 (fixed) | 376.8 MHz |
| the same | 4752f76 | extracted | 15 (fixed) | 380.9 MHz |
| the same | 181a76c | extracted | 15 (fixed) | 383.7 MHz |
| `signoff sim signoff/edequa.toml trim --corner ss_cold` | 006719e | extracted | 15 (best) | 343.8 MHz, error 31.24% (limit 5%) |
| the same with `--samples 0`, patience 3 | 4752f76 | extracted | 15 (best) | 390.4 MHz, error 21.92% |
| the same | 181a76c | extracted | 15 (best) | 393.3 MHz, error 21.34% |

On the shared machine the trim bench overran its 20 minutes once, so the later runs went through a scratch configuration that includes signoff/edequa.toml and only sets patience = 3. The bias DAC, phase buffers and loads stay schematic in that bench.

At 0.9 V slow the top code still leaves the ring well short of 500 MHz, so the trim row is missed with this sizing (doc/failures/layout-node-capacitance.md). The quadrature deck had to name the two stage-1 nets of its enable-drop measure as the flat extracted netlist does (doc/failures/extracted-probe-names.md). The snm bench stays on the schematic by design (`signoff sim signoff/edequa.toml snm --corner tt --samples 0`: margin 190.6 mV, schematic).

Not run on commit 181a76c: the whole `signoff run` of either configuration, `make demo`, the ring benches at corners other than ss_cold, and mismatch samples.
