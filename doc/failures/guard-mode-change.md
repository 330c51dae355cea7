# Guarded ring judged in its fast mode

## What was seen

On the drawn core of the third layout, `signoff sim signoff/edequa.toml guard --corner ss_cold --samples 0 --at guard_steps=1 --at temp=27` was void. The guard bench timed its preset runs at 614.8 MHz, 15 presets stopped at 10.8 ns as started, and preset 1111 ran to 66 ns and was "neither, phase order broken after full swing".

## Cause

With one guard step at 0.9 V slow the ring leaves its preset in its fast mode, near the trimmed frequency, for 4 to 8 cycles. Within about 20 ns it breaks phase order once and settles in a slow mode at 86 MHz, still in order and with full swing. The bench measured the guarded frequency on the seventh and eighth edges, still in the fast mode at ss with 27 C, and the preset loop then stopped every run in the fast mode. The one run that went on saw the break, and the measure took any break after full swing as no start.

## Fix

- The guard bench times its preset runs from the first two rising edges after 35 ns of a 70 ns run from 1100, in the slow mode, and a running guarded state is not stopped before 50 ns (tmin in the preset loop).
- In the slow mode at ss_hot the nodes swing 0.80 V of 0.9 V (89%), and the period keeps growing by some percent after the timed edges. With the loop's own stop rule (90% held over one period) every preset there ran to its 40-period limit of 422 ns. The guard bench's loop therefore takes swing over one and a half periods and stops once 80% has held; the measure still judges full swing at 90%.
- measure.startup judges the phase order from its last break on, and a start then needs two whole cycles in order after the break, running to the end of the file. A ring that latches, or whose order stays broken, is still no start (tests/test_measure_startup.py).

Re-read with the new measure, the run above starts all 16 presets, 1111 at 86.2 MHz in order again from 22.0 ns.
