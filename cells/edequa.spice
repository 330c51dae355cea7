* Edequa top level: ring core, trim DAC, phase buffers and tap cells
.subckt edequa iref trim0 trim1 trim2 trim3 preset1 preset2 preset3 preset4 nodeset guard guard2 pullup_weak
+ ph0 ph90 ph180 ph270 st_clk vdd vss

* CORE AND BIAS
Xdac iref trim0 trim1 trim2 trim3 pbias nbias vdd vss bias_dac
Xcore n1 n2 n3 n4 preset1 preset2 preset3 preset4 nodeset guard guard2 pullup_weak pbias nbias vdd vss ring_core

* PHASE BUFFERS
* Each buffer inverts the complementary node, so ph0 rises with n3 falling, which is n1 rising.
Xb0 n3 ph0 vdd vss phase_buffer
Xb90 n2 ph90 vdd vss phase_buffer
Xb180 n1 ph180 vdd vss phase_buffer
Xb270 n4 ph270 vdd vss phase_buffer

* TAP CELLS
* Every phase sees one kit buffer, so the loads match; only the one on ph0 feeds the self-test.
Xt0 st_clk ph0 vdd vss sg13g2_buf_1
Xt90 tap90 ph90 vdd vss sg13g2_buf_1
Xt180 tap180 ph180 vdd vss sg13g2_buf_1
Xt270 tap270 ph270 vdd vss sg13g2_buf_1
.ends edequa
