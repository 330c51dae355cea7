# Detailed routing of the self-test logic took most of the flow's CPU time

## What was seen

With the platform's CORE_MARGIN of 17.5 um, detailed routing of the 190-cell block took 151 s and 286 CPU s on two threads, and the whole flow 328 CPU s, past the 300 CPU s the flow may use in CI. The router spent most of its iterations on its last two violations, Metal3 spacing between the st_clk and clk_ref pins and VDD.

## Cause

The platform's two supply rings start 4.5 um outside the core and end 16.5 um outside it, so with a 17.5 um margin their Metal3 via stacks end 1 um from the die edge. The pins are placed on Metal3 at the die edge, right beside them.

## Fix

flow/config.mk sets CORE_MARGIN = 20, which leaves 3.5 um between the ring and the pins. Routing then takes 19 s with no violation left after four iterations, and the whole flow about 80 CPU s.
