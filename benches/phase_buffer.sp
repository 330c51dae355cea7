* phase_buffer delay, power and input capacitance at 500 MHz

* SUPPLIES
vsup vdd 0 {vdd}
vlogic vddl 0 {vdd}

* RING NODE DRIVE
vsrc src 0 pulse(0 {vdd} 0.2n 600p 600p 400p 2n)
rsrc src in 1k

* DEVICE UNDER TEST
xdut in out vdd 0 phase_buffer

* LOADS
xsample 0 out 0 0 sg13_lv_nmos w=11.8u l=0.13u as=4.012p ad=4.012p ps=24.28u pd=24.28u
xlogic logic out vddl 0 sg13g2_buf_1

.control
set num_threads=1
tran 1p 4.4n 0 2p
let supply = v(vdd)[0]
let low = 0.1*supply
let half = 0.5*supply
let high = 0.9*supply

* DELAY, SECOND PERIOD
* The buffer inverts, so the rising output edge that times a phase follows the falling ring edge.
meas tran trise trig v(in) val=$&half fall=2 targ v(out) val=$&half rise=2
meas tran tfall trig v(in) val=$&half rise=2 targ v(out) val=$&half fall=2
let delay_rise_ps = trise*1e12
let delay_fall_ps = tfall*1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"

* OUTPUT EDGES, 10 TO 90 PERCENT
meas tran trout trig v(out) val=$&low rise=2 targ v(out) val=$&high rise=2
meas tran tfout trig v(out) val=$&high fall=2 targ v(out) val=$&low fall=2
let out_rise_ps = trout*1e12
let out_fall_ps = tfout*1e12
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"

* POWER AND INPUT CHARGE OVER THE SECOND PERIOD
meas tran isupply avg i(vsup) from=2.2n to=4.2n
meas tran qin integ i(vsrc) from=2.2n to=3.2n
let power_uw = -isupply*supply*1e6
let cin_ff = -qin/supply*1e15
echo "power_uw = $&power_uw"
echo "cin_ff = $&cin_ff"
.endc

.end
