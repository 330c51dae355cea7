# One guard step went past the Ip side at ss, code 15

## What was seen

In an early sizing of the whole parallel guard legs, one step at ss with code 15 already gave a positive RSNM(H) on the SNM stage: with both inverter inputs low the latch still held a state, so the ring could rest with n1 = n3 under a single step.

## Cause

RSNM(H) and WSNM are the same fight of the inverter pull-up Ip against the latch pull-down Ln. At code 15 the pull-down legs' share of Ip is largest, and one step took Ln past Ip.

## Fix

The guard pull-down legs were sized so that one step adds about 0.6 inverter currents of pull-down at every corner and code, which leaves Ln below Ip. With one step RSNM(H) reads -vdd at every corner and code (doc/guard_step.md), and the rows guard_step_pulldown and guard_step_pullup hold the step on both sides.
