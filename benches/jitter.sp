Edequa stage noise at its crossing, for the jitter estimate
.include $ROOT/cells/ipi_inverter.spice
.include $ROOT/cells/cross_latch.spice
.param code=5
.csparam vddv={vdd}
.csparam trimcode={code}

* STAGE AT ITS CROSSING
* n1 rises and n3 falls through vdd/2 together. The inverter of n1 has its input low and
* the one of n3 high, as a quarter period after their own inputs crossed. Both nodes are held
* at vdd/2, and vsense carries the current that the devices put into n1, noise included.
Xs1 in1 n1 preset nodeset pbias nbias vdd 0 ipi_inverter
Xs3 in3 n3 preset nodeset pbias nbias vdd 0 ipi_inverter
Xlatch n1 n3 en1 en1b en2 en2b any pullup_weak pbias nbias vdd 0 cross_latch
Xgc guard guard2 nodeset en1 en1b en2 en2b any vdd 0 guard_control
vsense n1 hold1 0
vhold1 hold1 0 {vdd/2}
vhold3 n3 0 {vdd/2}

* CURRENT TO VOLTAGE
* ngspice's .noise reads a voltage, so the noise current in vsense is read as v(sense) at 1 V/A.
hsense sense 0 vsense 1

* SUPPLY, REFERENCE AND PINS
vdd vdd 0 {vdd}
viref vdd irefp 0
iref irefp iref 10u
rref irefp iref 5Meg
vin1 in1 0 dc 0 ac 1
vin3 in3 0 {vdd}
vpr preset 0 0
vns nodeset 0 {vdd}
vg guard 0 0
vg2 guard2 0 0
vpw pullup_weak 0 0
vt0 trim0 0 {vdd*(code-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*floor(code/8)}
Xdac iref trim0 trim1 trim2 trim3 pbias nbias vdd 0 bias_dac

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
set vddv = "$&vddv"
set tcode = "$&trimcode"

op
let charge_current = i(vsense)
echo "vdd $vddv" > info.txt
echo "code $tcode" >> info.txt
echo "current_a $&charge_current" >> info.txt
destroy all

noise v(sense) vin1 dec 10 1e4 1e10
setplot noise1
let density = onoise_spectrum
wrdata noise.dat density
echo "jitter: spectrum written"
.endc
.end
