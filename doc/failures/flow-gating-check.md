# No timing check on the ring clock gate

## What was seen

In the first timing runs of the routed self-test logic, `report_checks -through enable_latched` found no path at either corner. The start latch's output into the AND gate that makes ring_clock was not checked at all, although a late enable there cuts or stretches a ring clock pulse.

## Cause

OpenSTA inferred no clock gating check on the AND gate while the -combinational generated clock, which the divided clock needs as its master, sat on the gate's output. Without the generated clock the gating check appears, but the hold report then crashed openroad (signal 11 in Genclks::copyGenClkSrcPaths, while it traced the divided clock's source paths).

## Fix

flow/constraint.sdc states the check itself with set_data_check from the gate's st_clk input to its enable input, setup on the rising edge and hold on the falling edge. A plain data check is a zero-cycle check, which put the setup capture 1 ns before the latch opens and the hold capture 2 ns early. A multicycle of 1 for setup and -1 for hold through the enable pin moves both to the edges of a gating check: setup one cycle after the falling edge that opens the latch, hold on that falling edge. At slow this check is the worst setup path (0.692 ns) and the worst hold path (0.282 ns) of the block.
