# Latch pull-up too weak to break the 1010 and 0101 ties at 0.9 V slow

## What was seen

With the latch pull-up at 16.8 um (Lp/In about 1.4 at tt) the whole signoff run on commit 877aff1 (schematic) gave a nominal SNM margin, set by RSNM(L), of only 6.5 mV at ss_hot. Under mismatch 12 of 60 samples at the slow corners had a negative margin, and with no injected noise the ring neither started nor halted from 0101 and 1010 at ss_hot. On commit 20f8741 (wider enables, diodes 4% wider) the SNM stage had no stable state at all under RSNM(L) with code 15 on both slow corners (nominal, schematic).

## Cause

RSNM(L) is the fight of the latch pull-up against the inverter pull-down, and it alone starts the ring from 1010 and 0101. At 0.9 V slow the pull-up path (starving PMOS and switch in series) loses more of its current to headroom than the inverter's NMOS path, and more so at code 15, where pbias sits close to ground. A ratio of 1.4 at tt is not enough margin for that.

## Fix

The latch pull-up starving device is 28 um, which puts Lp/In near 2.3 at tt. RSNM(L) rose to 90 to 104 mV at codes 0 and 2 and to 43 mV at code 15 on both slow corners, and to 276 mV at tt with code 2 (SNM stage, nominal, schematic). The ring now starts from all 16 states at ss_hot with no injected noise, within 8.4 cycles. Each code runs about 5% slower, so trim_default moved from 2 to 3, and the power at tt rose from 533 to 545 uW.
