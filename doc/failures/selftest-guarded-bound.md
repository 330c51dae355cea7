# Guarded self-test failed a running ring

## What was seen

In the CI run of commit 76710ca the guarded self-test at ss, 0.9 V, 27 C counted 16 and failed, with the guarded ring at 80.9 MHz on the extracted core. With the third layout and the switched DAC units (commit e06ec1c) the same run counted 18 at 86.3 MHz and still failed (`signoff sim signoff/edequa.toml selftest --corner ss_cold --samples 0 --at guard_steps=1 --at temp=27`, extracted core).

## Cause

The logic passed a guarded run from 20 counts (100 MHz) up. That bound was set on the schematic, where the guarded ring ran near 183 MHz. One guard step is sized to take about two thirds of the write margin at every corner, so at 0.9 V slow the guarded ring runs close to its halt, and on the drawn core it runs at 81 to 89 MHz (the guard bench at ss_hot and at ss with 27 C gives the same). A healthy part then failed the screen.

## Fix

The guarded bound is 8 counts (40 MHz), under half the slowest guarded ring seen. A halted ring still counts none, and the watchdog ends its run with a fail (tests/test_selftest_rtl.py, tests/test_selftest_cosim.py with a 35 MHz ring that counts 7).
