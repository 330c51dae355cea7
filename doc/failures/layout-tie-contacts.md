# Overlapping tie contacts read as contact bars

## What was seen

The first DRC run found 308 CntB.a1 errors (contact bar shorter than 0.34 um) along the outer substrate tie, and one M2.c1 error (kit deck through run_drc.py).

## Cause

The outer dummy row and the n row shared one rail, and both drew their own tie with contacts on a 0.5 um pitch from different start points. The overlapping squares merged into bars. The M2.c1 error was a via at the guard control's vdd rail beyond the end of the vdd link.

## Fix

The dummy row draws its rail only and uses the tie of the n row, and the vdd link runs on to the guard control's rail.
