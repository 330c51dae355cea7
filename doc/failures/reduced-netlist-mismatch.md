# Merged fingers changed the mismatch of the extracted core

## What was seen

With the ring benches on a netlist whose parallel fingers were merged into one device each with m, `signoff sim signoff/edequa.toml quadrature --corner ss_cold --samples 12` gave 4.73 deg worst, 5 samples over 3 deg. The same run on the netlist with the fingers apart gave 3.288 deg, 3 over (commit ddb8a61, extracted core of the third layout). With nominal devices both netlists ran the ring at the same frequency (487.288 against 487.282 MHz, quadrature deck at ff_cold, code 10). A first merge with ng instead of m had moved that frequency by 3.9%.

## Cause

The kit draws a width and a length offset of fixed size for every device instance, besides the threshold and mobility offsets that scale with the gate area. Fingers apart average those offsets, and one merged instance keeps them whole. With ng, PSP also splits the junction perimeter of a multi-finger device by its own rule, which took 0.8 fF off an 8 um drain.

## Fix

layout/reduce.py only drops the shorted dummies of Magic's extraction, and every finger stays its own instance (doc/design_review.rst, D-2 and D-3).
