# Twice the pullup_weak step left some codes starting

## What was seen

In the first sizing of the pull-up screen, RSNM(L) with twice the pullup_weak step did not fall below zero at every code at ss_cold and ss_hot (SNM stage, schematic, nominal). A row that shows the step screens a pull-up one step weaker than drawn could then not be met.

## Cause

At 0.9 V slow the main pull-up switch is in triode and limits the half's pull-up current, so removing starving width takes out less current than its share of the width. The effect is largest at code 15, where the current is highest.

## Fix

The removable part was raised to 9 um of the 28 um pull-up starving width. Twice the step now gives RSNM(L) of -900 mV at every code at ss_cold and ss_hot, and one step leaves 11.6 mV (ss_cold) and 8.8 mV (ss_hot) at the worst code (doc/guard_step.md). The enable of the part is 1.17 times its width, so it drops under 10 mV at ss with 27 C (doc/write_probe.md).
