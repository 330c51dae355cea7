Co-simulation whose logic image is missing
vclock clk 0 pulse(0 1 0 10p 10p 1n 2n)
ain [%vd(clk 0)] [dclk] bridge
.model bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
alogic [dclk] [dout] missing_logic
.model missing_logic d_cosim simulation="ivlng" delay=10p sim_args=["no_such_logic.vvp"]
aout [dout] [%vd(out 0)] dac
.model dac dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
rload out 0 1k
.control
tran 10p 20u
quit
.endc
.end
