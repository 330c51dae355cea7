# Guard control rails shorted vdd to vss

## What was seen

After the gap between the tiles was widened, LVS reported the ports vdd and vss shorted, and DRC one Via1 spacing error at the guard control's vdd link (`signoff run signoff/ring_core.toml --only lvs,pex,drc`).

## Cause

The guard control band sat centred between the two rows of tiles. Its vss rail then lay within a few nanometres of the vdd rail of S1, which ran on into the margin, and its vdd via landed 0.1 um from the via of the vdd rail of S4.

## Fix

The tile rails stop at their own links, vss further out than vdd, and the guard control band is placed with its vdd rail 1 um inside the vdd rails of the tiles.
