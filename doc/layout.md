# ring_core layout

The core is drawn by `layout/ring_core.py`, a KLayout script that places the kit's own nmos and pmos PCells and writes `build/ring_core.gds` (`make layout`). Every width, length and finger count comes from `cells/ipi_inverter.spice` and `cells/cross_latch.spice` through `layout/netlist.py`, so a resized device in a cell netlist reaches the layout on the next build. A device that the floorplan does not place, or a net without a track, stops the script.

![ring_core layout](ring_core_layout.png)

The picture is the GDS of commit 7b7605e, drawn with the kit's layer properties.

## Floorplan

Four identical stage tiles form a two-by-two array with S1 and S2 below and S4 and S3 above. S2 is S1 mirrored about the vertical axis, S4 is S1 mirrored about the horizontal axis and S3 is mirrored about both, so every gate keeps its orientation. Each tile outline is a 50.2 um square (prBoundary), of which the devices fill the 50.2 um by 25.5 um next to the array centre.

- The centre holds the ring and latch wires. Each tile brings its ring node (out), its inverter input (in) and its latch input (lat) to pins on the tile diagonal, 2.1, 3.5 and 4.9 um from the array centre.
- The wires of n1 (S1 out to S2 in, and S1 out to S3 lat) are drawn once and turned by quarter turns for n2, n3 and n4, horizontal on Metal4 and vertical on Metal5. Every node then gets the same wire, and the two latch wires run across the centre between diagonally opposite tiles.
- Global nets cross the vertical axis on their own tracks. Links in the margin left of S1 and S4 join the two rows of tiles (Metal2 for vdd, vss and the Metal1 nets, Metal4 for the others).
- guard_control is a small band of its own left of the links, outside the tiles.
- A row of nmos dummies lies under the outer substrate tie of every tile, and every device row ends in a dummy at both sides. Together they ring the array. All terminals of a dummy are tied to its rail, so LVS drops it.

## Tile

A tile holds ipi_inverter k and the latch half that drives nk, with its guard legs, its pullup_weak part and its two gating NANDs (42 devices).

| Part | Contents |
|---|---|
| n row | 20 nmos and two dummies on a substrate tie and vss rail |
| channel | 18 track rows, Metal1 for nets that only the n row reaches, Metal5 for nets that only the p row reaches, Metal3 for the others |
| p row | 22 pmos and two dummies in one well, under a well tie and vdd rail |

Each device has a poly bar and gate contact on its rail side and one column per strip towards the channel (Metal2 from the n row, Metal4 from the p row). Sources on a rail are strapped to it in Metal1. Every device meets the channel with its activ edge, so the columns of short devices do not run through the height of the row. The ring-node devices sit at the inner end of the rows, and each ring net has a Metal1 track beside the n row and a Metal5 track beside the p row, joined in its wire to the pin.

## Results

The layout script of commit 7b7605e was checked by `signoff run signoff/ring_core.toml --only faults,drc,lvs,pex` and by `make layout-rules`, which runs `signoff extract signoff/ring_core.toml ring_core` and then `layout/rules.py` on the GDS and on that extraction (the netlist that signoff simulates).

| Check | Outcome |
|---|---|
| kit DRC deck | 0 errors |
| LVS against cells/ring_core.spice | match |
| extraction, parasitics "c" | done, 504 devices with dummies |
| area | 16395 um2 |
| LU.b, largest distance from N+ activ to a substrate tie | 9.08 um (limit 20) |
| Metal1 beside lines wider than 0.3 um, run above 1 um | 0.32 um (limit 0.22) |
| Metal2 beside lines wider than 0.39 um, run above 1 um | 0.40 um (limit 0.24) |
| Metal4 and Metal5 beside lines wider than 0.39 um | 1.20 um (limit 0.24) |
| lines wider than 10 um, TopMetal2 | none drawn |
| planted fault (one via of the n3 latch wire dropped) | LVS fails: port n3 lacks 2 nmos and 2 pmos gates |

The extracted wiring capacitance of each ring node, summed over its coupling to every other net, is given below (extracted layout, `make layout-rules`).

| Node | Capacitance |
|---|---|
| n1 | 36.625 fF |
| n2 | 36.601 fF |
| n3 | 36.625 fF |
| n4 | 36.601 fF |
| spread over the mean | 0.066% (limit 0.5%) |

Of the 36.6 fF on n1, 9.0 fF is to the rails, 7.9 fF to the other ring nodes, 17.5 fF to inner nets of the tiles (mostly the sources and gates beside the drain strips) and 2.2 fF to the global nets.

## Ring on the extracted core

The core is now simulated as extracted in every bench of signoff/edequa.toml that holds it. The schematic lost its estimated wire loads of 4 fF per ring node, which the layout exceeds nine times.

| Run | Core | Trim code | Frequency |
|---|---|---|---|
| `signoff sim signoff/edequa.toml quadrature --corner tt --samples 0` at commit 429ead2 | schematic with wire estimates | 4 | 502.8 MHz, 0.023 deg |
| `make demo` (the same bench at tt with the probe names of the extracted core) | extracted | 15 | 499.5 MHz, 0.242 deg |
| `signoff sim signoff/ring_core.toml core_run --corner tt` | extracted | 15 (fixed) | 491.6 MHz |
| the same at ss_cold, ss_hot | extracted | 15 (fixed) | 335.3 MHz, 354.1 MHz |
| the same at ff_cold, ff_hot | extracted | 15 (fixed) | 504.3 MHz, 511.4 MHz |
| `signoff sim signoff/edequa.toml trim --corner ss_cold` | extracted | 15 (best) | 343.8 MHz, error 31.24% (limit 5%) |

At tt the ring needs the top code, and at 0.9 V slow the top code leaves it 30% short of 500 MHz, so the trim row is missed with this sizing (doc/failures/layout-node-capacitance.md). The quadrature deck had to name the two stage-1 nets of its enable-drop measure as the flat extracted netlist does (doc/failures/extracted-probe-names.md). The snm bench stays on the schematic by design (`signoff sim signoff/edequa.toml snm --corner tt --samples 0`: margin 190.6 mV, schematic).

Not run here: the whole `signoff run` of either configuration, the other corners of the ring benches on the extracted core, and mismatch samples.
