# Self-test logic not loaded from a folder with capitals

## What was seen

`.ci/run` on a fresh clone in /tmp/Edequa-CI.pNsZb6/Main (commit fb3f9d0) gave no self-test figure. Every selftest run logged `/tmp/edequa-ci.pnszb6/main/build/rtl/edequa_selftest.vvp: Unable to open input file` and `mismatched XSPICE/co-simulator input counts: 5/0`. The run at tt then hung in ngspice with 1 CPU s used after 27 minutes, and the guarded run at ss_cold went on with no logic attached, so both would have ended only at the bench's 30-minute time-out.

## Cause

ngspice lowercases the text of a deck, the d_cosim sim_args path included. The harness named the compiled logic by its absolute path in the checkout, which fails wherever that path has capitals. The bench read the log only after ngspice ended, and a co-simulation without its logic does not end by itself.

## Fix

The selftest bench copies the compiled logic into each run folder, and the harness names it there by the lowercase relative path edequa_selftest.vvp. benches/spice.py watches the log while ngspice runs and stops the run at once at `Unable to open input file` or a mismatched co-simulator port count, so the bench fails in seconds with the log line as its reason. tests/test_selftest_cosim.py counts 100 at 500 MHz in a folder named Run-With-Capitals, and tests/test_bench_spice.py checks that a deck whose logic image is missing is stopped.
