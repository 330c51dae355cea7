* Self-test logic in Icarus Verilog through XSPICE d_cosim

* ivlng sets every logic input to zero before the logic starts, so a reset held
* low from time zero is never seen as an edge. The including deck must start
* st_rst_n high and then pulse it low.
.subckt selftest_cosim st_clk clk_ref st_start st_rst_n st_guard
+ count0 count1 count2 count3 count4 count5 count6 count7 done pass vdd vss

* INPUT BRIDGES
* Both thresholds are placed at mid-supply. Separate levels would pass an
* unknown state during every edge, which Icarus takes as an extra rising edge.
ain [%vd(st_clk vss) %vd(clk_ref vss) %vd(st_start vss) %vd(st_rst_n vss)
+ %vd(st_guard vss)]
+ [d_st_clk d_clk_ref d_st_start d_st_rst_n d_st_guard] selftest_in
.model selftest_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* LOGIC
* Every model delay defaults to 1 ns, half a ring period, so each is set here.
* ivlng takes the ports in their order in the module and returns the count bus
* most significant bit first. ngspice lowercases the deck, this path included, so
* the compiled logic is copied into the run folder under a lowercase name.
alogic [d_st_clk d_clk_ref d_st_start d_st_rst_n d_st_guard]
+ [d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_done d_pass] selftest_logic
.model selftest_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["edequa_selftest.vvp"]

* OUTPUT BRIDGES
aout [d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_count7
+ d_done d_pass]
+ [%vd(count0 vss) %vd(count1 vss) %vd(count2 vss) %vd(count3 vss)
+ %vd(count4 vss) %vd(count5 vss) %vd(count6 vss) %vd(count7 vss)
+ %vd(done vss) %vd(pass vss)] selftest_out
.model selftest_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p

.ends selftest_cosim
