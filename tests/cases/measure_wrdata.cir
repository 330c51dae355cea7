* Generator of measure_wrdata_dc.dat and measure_wrdata_tran.dat, the ngspice
* wrdata files that tests/test_measure_wavefile.py reads. Both .dat files are
* generated: run `ngspice -b measure_wrdata.cir` in tests/cases to write them again.
* A pulse into a 1k / 100k divider with 1 pF on the tap: i(vi) = v(b) / 100k
* is the test's known answer, and the DC sweep gives v(b) = v(a) * 100 / 101.
va a 0 pulse(0 1.2 1n 0.2n 0.2n 2n 4n)
r1 a b 1k
r2 b c 100k
vi c 0 0
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
dc va 0 1.2 0.1
wrdata measure_wrdata_dc.dat v(b)
tran 0.5n 8n
linearize
wrdata measure_wrdata_tran.dat v(a) v(b) i(vi)
.endc
.end
