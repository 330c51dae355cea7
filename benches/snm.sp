Edequa SNM stage: latch A with the inverters of n1 and n3, half-circuit transfer curves
.include $ROOT/cells/ipi_inverter.spice
.include $ROOT/cells/cross_latch.spice
.param trim_default=3 guard_steps=0
.param pulldown_scale=1 guard_scale=1 latch_wln=0 latch_wgp=0 latch_wgn=0
.csparam vddv={vdd}
.csparam trimdef={trim_default}

* STAGE
* x is n1 and y is n3. The next stages, buffers and wire loads draw no current at DC,
* so the stage holds only the two driving inverters and the latch.
.subckt snm_stage x y inx iny preset nodeset guard guard2 pbias nbias vdd vss
Xs1 inx x preset nodeset pbias nbias vdd vss ipi_inverter
Xs3 iny y preset nodeset pbias nbias vdd vss ipi_inverter
* Rows use the latch as drawn. The guard-step sweep scales its pull-down or guard legs and
* must then pass the cell's own widths as latch_wln, latch_wgp and latch_wgn.
.if (pulldown_scale == 1 && guard_scale == 1)
Xlatch x y guard guard2 pbias nbias vdd vss cross_latch
.else
Xlatch x y guard guard2 pbias nbias vdd vss cross_latch
+ wln={pulldown_scale*latch_wln} wgp={guard_scale*latch_wgp} wgn={guard_scale*latch_wgn}
.endif
.ends snm_stage

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
viref vdd irefp 0
iref irefp iref 10u
rref irefp iref 5Meg

* PINS
vt0 trim0s 0 0
vt1 trim1s 0 0
vt2 trim2s 0 0
vt3 trim3s 0 0
rt0 trim0s trim0 1k
rt1 trim1s trim1 1k
rt2 trim2s trim2 1k
rt3 trim3s trim3 1k
vpr prs 0 0
rpr prs preset 1k
vns nss 0 {vdd}
rns nss nodeset 1k
vg gs 0 {guard_steps >= 1 ? vdd : 0}
vg2 g2s 0 {guard_steps >= 2 ? vdd : 0}
rg gs guard 1k
rg2 g2s guard2 1k

* INVERTER INPUTS
vin1 in1s 0 0
vin3 in3s 0 0
rin1 in1s in1 1k
rin3 in3s in3 1k

* BIAS
Xdac iref trim0 trim1 trim2 trim3 pbias nbias vdd 0 bias_dac

* LOOP BROKEN IN TWO COPIES
* Copy A is forced on x and gives y = fA(x), copy B is forced on y and gives x = fB(y).
* Each is forced through 10 Ohm, and the curves are written against the node itself.
Xa xa ya in1 in3 preset nodeset guard guard2 pbias nbias vdd 0 snm_stage
Xb xb yb in1 in3 preset nodeset guard guard2 pbias nbias vdd 0 snm_stage
vfa fa 0 0
rfa fa xa 10
vfb fb 0 0
rfb fb yb 10

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
set vddv = "$&vddv"
set tdef = "$&trimdef"

* RUN DESCRIPTION
* The write drives n1 low and n3 high, against the old state n1 high (lobe 2).
echo "vdd $vddv" > info.txt
echo "code0 0" >> info.txt
echo "code1 $tdef" >> info.txt
echo "code2 15" >> info.txt
echo "write_old_lobe 2" >> info.txt

* INPUT LEVELS FOR RSNM(H), RSNM(L) AND WSNM
set conditions = ( rsnm_h rsnm_l wsnm )
compose in1levels values 0 $vddv $vddv
compose in3levels values 0 $vddv 0

foreach code 0 $tdef 15
  let b0 = ($code - 2*floor($code/2))*$vddv
  let b1 = (floor($code/2) - 2*floor($code/4))*$vddv
  let b2 = (floor($code/4) - 2*floor($code/8))*$vddv
  let b3 = floor($code/8)*$vddv
  alter vt0 dc=$&b0
  alter vt1 dc=$&b1
  alter vt2 dc=$&b2
  alter vt3 dc=$&b3

  foreach index 1 2 3
    set condition = $conditions[$index]
    let level1 = in1levels[$index - 1]
    let level3 = in3levels[$index - 1]
    alter vin1 dc=$&level1
    alter vin3 dc=$&level3

    dc vfa 0 $vddv 1m
    let xin = v(xa)
    let yout = v(ya)
    setscale xin
    wrdata snm_{$condition}_c{$code}_a.dat yout

    dc vfb 0 $vddv 1m
    let yin = v(yb)
    let xout = v(xb)
    setscale yin
    wrdata snm_{$condition}_c{$code}_b.dat xout
    echo "snm stage: code $code $condition written"
    destroy all
  end
end
.endc
.end
