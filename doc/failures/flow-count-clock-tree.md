# Divided clock buffer left out of the clock tree

## What was seen

The generated count_clock sits on a buffer that flow/count_clock.tcl inserts after prescale[1]. In the first runs:
- the buffer was marked dont_touch so the resizer would keep it, and global_connect then skipped it (ODB-0383), so it had no supply connection in the routed block;
- without dont_touch, the clock tree builder skipped the net (CTS-0105, "already has clock buffer"), and the buffer drove all ten count-domain clock pins against the kit's fanout limit of 8;
- insert_buffer without -buffer_name crashed openroad (signal 11 in dbBlock::makeNewInstName).

## Cause

The tree builder skips a clock net whose driver is a buffer that the resizer made (source type TIMING). insert_buffer gives its buffer that source type, and it also numbers the name it is given (count_clock_root1).

## Fix

The hook names the buffer with -buffer_name, renames the buffer and its net to count_clock_root and count_clock, marks the buffer as a netlist cell (setSourceType NETLIST) and sets no dont_touch. The tree builder then buffers the ten sinks in two clusters, the buffer keeps its supply connection, and the timing runs report no fanout, slew or capacitance violation. The bench fails where count_clock is missing from the routed design, so a removed buffer cannot pass unseen.
