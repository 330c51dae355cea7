# Extracted ring nodes carry several times the estimated wiring

## What was seen

The first layout that passed DRC and LVS put 79.0 fF of wiring capacitance on each ring node, against the 4 fF estimate that the schematic carried (`signoff run signoff/ring_core.toml --only lvs,pex,drc`, extracted). A second one still had 53.9 fF, and with it the trim search of the quadrature bench at tt went up to code 15 and reached only 402 MHz (`signoff sim signoff/edequa.toml quadrature --corner tt --samples 0`, extracted).

## Cause

Three parts of the first floorplan added to each other.
- The ring tracks sat in the middle of a 39-track channel, so every drain and gate of a ring node had a long column between the columns of its neighbours.
- The devices of a row were aligned on their rail side. A 1.3 um device in a 6 um row therefore ran its columns 4.7 um through the row at the minimum strip pitch, where the sidewall coupling of Metal2 and Metal4 is about 0.15 fF/um on each side.
- The ring devices were spread over half the row, so each ring track ran about 37 um to the centre.

## First fix

The ring devices now sit at the inner end of the rows, nets that only one row reaches run on Metal1 or Metal5 so the channel shrank to 18 rows, each ring node has a track beside each row, and every device meets the channel with its activ edge. The ring nodes now carry 36.6 fF each, matched to 0.066% (`make layout-rules`, extracted).

That is still nine times the estimate. Most of it (17.5 fF) is coupling to the sources and gates beside the drain strips of the ten devices on each out net, which any layout of these multi-finger devices carries. On the extracted core the ring needs code 15 at tt (499.5 MHz) and gives only 335.3 MHz at ss_cold and 354.1 MHz at ss_hot at code 15 (`signoff sim signoff/ring_core.toml core_run --corner ...`, extracted), so the trim row is missed at 0.9 V slow. The trim bench at ss_cold confirms it: its best code is 15 at 343.8 MHz, an error of 31.24% (`signoff sim signoff/edequa.toml trim --corner ss_cold`, extracted core).

## Second attempt

We aimed at 10 fF per node. Three parts of the first fix still cost most of the 36.6 fF.
- Each ring node had a track beside the n row and one beside the p row of a 50 um band, and a stub that crossed the whole band, 24 um tall, to reach its pin.
- The p row brought every strip to Metal4 through Metal2 and Metal3 pads, so the drain stack of each pmos sat 0.25 um from the stacks of its sources on three metals.
- The ring tracks ran next to inner tracks that cross the ring region, such as the switch sources.

The 14 devices on the ring nodes now form a cluster of their own at the tile corner, with Metal2 columns on both rows, a channel split into an n half and a p half, spare rows beside every ring track and 1.2 um between devices. The stubs are on Metal3, spread wider than their pins, the gates of the cluster are contacted on the channel side, and the inner nets reach the main band by jogs in a strip between the two. The nodes carry 28.0 fF on commit 8ba34d7 and 26.6 fF on commit 181a76c, matched to 0.258% (`make layout-rules`, extracted). On commit 181a76c the ring at code 15 runs at 383.7 MHz at ss_cold instead of 335.3 MHz (`signoff sim signoff/ring_core.toml core_run --corner ss_cold`, extracted core). The trim bench at ss_cold on commit 181a76c still ends at code 15, with 393.3 MHz and an error of 21.34% (limit 5%).

Other changes made it worse. Closing the spare rows raised the nodes to 33.7 fF, and a denser cluster (0.7 um between devices), stubs on Metal5 and a wider pitch of the centre wires each added up to 1 fF. A gate bar moved clear of the strip ends, joined to the fingers by poly extensions, kept Magic's extraction running for more than ten minutes, so it was dropped.

We see no way to 10 fF with one column per strip. The bare PCells of the ten drains already carry 3.6 fF, and the split of n1 on commit 181a76c gives 12.1 fF for its own out tracks and drains, 5.7 fF for the lat gates, 3.5 fF for the in gates and 5.2 fF for the stubs and centre wires. Further cuts need a ring cluster whose ring tracks sit at the tile edge with the devices below them (no stub through a row), drains strapped on Metal1 away from the source columns, or devices drawn by hand with shared drain diffusion. The sizing or the DAC range has to take the drawn node capacitance into its budget. None of this is done here.

## Third attempt

We aimed at 15 fF per node. The split of commit 181a76c showed two causes that the second attempt had left in place.
- Every inner net of the cluster had its track in the same channel as the ring nodes, so each drain and gate column of a ring node ran between source columns and past inner tracks.
- Each ring node had a track next to each row, joined by a stub that crossed the whole 8.5 um channel before it rose to its pin.

The fix keeps the floorplan of the tile and redraws the cluster.
- Inner nets leave each cluster row through its rail side to tracks behind the rail, so the channel holds only out, in and lat, on Metal3.
- The two rows are matched slot by slot, so the in and lat gates of a pmos and nmos pair share one column and each net needs a single track. out shares one track between both rows.
- The ring gates are contacted right of their devices, towards the pins, with thin poly bars. The single-finger lat switch then takes out on its left strip, since on its right strip the drain column ran 0.55 um from the gate column.
- The p row sits below the channel and the shorter n row above it, the ring tracks pass over the via pads of the rows, and the devices stand 0.8 um apart.
- The two guard legs of each row share one drain strip, which also shrinks their drain diffusion on the node.

Each step is listed with its figures in doc/layout.md. The nodes now carry 12.52 fF on commit 39df3ee, matched to 0.074% (`make layout-rules`, extracted). The ring at code 15 runs at 477.9 MHz at ss_cold instead of 383.7 MHz (`signoff sim signoff/ring_core.toml core_run --corner ss_cold`, extracted core). The trim bench at ss_cold ends at code 15 with 489.9 MHz, an error of 2.02% against the 5% limit (`signoff sim signoff/edequa.toml trim --corner ss_cold --samples 0`, reduced extraction). Before the guard legs shared their drain, at 12.96 fF on commit 665d6f3, the same bench gave 477.3 MHz (4.55%).

Other settings made it worse. A 1.0 um pitch of the centre wires, a second spare row in the ring channel, stubs right under their pins and the n row below the channel each added 0.2 to 0.9 fF.

Two side effects needed their own fix.
- With the n row of the cluster on top, the outer dummies under the cluster lay 21.9 um from the nearest substrate tie (LU.b limit 20 um). The main band's substrate tie now runs on under the cluster, and the worst distance is 8.55 um.
- Below 13.3 fF the spread between n1 and n2 reached 0.46%, because the centre wires of n1 and n3 lay on other metals than those of n2 and n4. With the horizontal centre wires on Metal5 and the vertical ones on Metal4 the spread is 0.07%.

The power row at tt is still missed. The trim bench at tt now picks code 5 instead of 10, and the IP draws 607.2 uW there on commit 39df3ee (limit 600), since at a fixed code the power grows with the frequency. Of the 12.52 fF, 3.4 fF is to inner nets, nearly all of it the sources beside the drain strips inside the PCells, and 1.4 fF is the centre wires. Every drain on a ring node now sits between two fingers, except that of the single-finger lat switch in the n row, so shared diffusion has little left to give.
