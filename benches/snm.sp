Edequa SNM stage: latch A with the inverters of n1 and n3, half-circuit transfer curves
.include $ROOT/cells/ipi_inverter.spice
.include $ROOT/cells/cross_latch.spice
* The sweeps take 5 mV steps, which read every SNM within 0.2 mV of 1 mV steps (ss_cold, nominal)
* in half the CPU time.
.param trim_default=5 guard_steps=0 pullup_weak=0 weak_steps=1 sweep_step=5e-3
.csparam vddv={vdd}
.csparam trimdef={trim_default}
.csparam guardsteps={guard_steps}
.csparam weakpin={pullup_weak}
.csparam weaksteps={weak_steps}
.csparam sweepstep={sweep_step}

* LATCH WIDTHS
* The defaults of latch_half, repeated here for the run with twice the pullup_weak step.
* tests/test_snm_deck.py holds them equal to the cell.
.param latch_wlp=19u latch_wpw=9u

* STAGE
* x is n1 and y is n3. The next stages, buffers and wire loads draw no current at DC,
* so the stage holds only the two driving inverters and the latch.
.subckt snm_stage x y inx iny preset nodeset guard guard2 pullup_weak pbias nbias vdd vss
Xs1 inx x preset nodeset pbias nbias vdd vss ipi_inverter
Xs3 iny y preset nodeset pbias nbias vdd vss ipi_inverter
.if (weak_steps == 1)
Xlatch x y en1 en1b en2 en2b any pullup_weak pbias nbias vdd vss cross_latch
.else
* With pullup_weak high this removes the removable part and one more of the same width.
Xha x y en1 en1b en2 en2b any pullup_weak pbias nbias vdd vss latch_half wlp={latch_wlp - latch_wpw}
Xhb y x en1 en1b en2 en2b any pullup_weak pbias nbias vdd vss latch_half wlp={latch_wlp - latch_wpw}
.endif
Xgc guard guard2 nodeset en1 en1b en2 en2b any vdd vss guard_control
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
vpw pws 0 {pullup_weak >= 1 ? vdd : 0}
rpw pws pullup_weak 1k

* INVERTER INPUTS
vin1 in1s 0 0
vin3 in3s 0 0
rin1 in1s in1 1k
rin3 in3s in3 1k

* BIAS
Xdac iref trim0 trim1 trim2 trim3 pbias nbias vdd 0 bias_dac

* LOOP BROKEN IN TWO COPIES
* Copy A is forced on x and gives y = fA(x), copy B is forced on y and gives x = fB(y).
* One source forces both through 10 Ohm, so one sweep gives both curves, each written
* against its forced node.
Xa xa ya in1 in3 preset nodeset guard guard2 pullup_weak pbias nbias vdd 0 snm_stage
Xb xb yb in1 in3 preset nodeset guard guard2 pullup_weak pbias nbias vdd 0 snm_stage
vf f 0 0
vsa f fa 0
rfa fa xa 10
rfb f yb 10

* STEP CURRENTS
* For the step currents y of copy A is forced as well, through a resistor that is open
* for the sweeps. vsa then reads the current that copy A's n1 inverter and latch half
* put into n1.
vya yf 0 0
rya yf ya 1e12

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
set vddv = "$&vddv"
set tdef = "$&trimdef"
set sweep = "$&sweepstep"
let half = $vddv/2

* RUN DESCRIPTION
* The write drives n1 low and n3 high, against the old state n1 high (lobe 2).
echo "vdd $vddv" > info.txt
echo "code0 0" >> info.txt
echo "code1 $tdef" >> info.txt
echo "code2 15" >> info.txt
echo "write_old_lobe 2" >> info.txt

* STEP BASELINE
* With one guard step, or with pullup_weak high, RSNM(L) is swept once more with that
* pin low, so the measure can print the shift that the step makes.
let baseline = 0
if $&guardsteps > 0.5
  if $&guardsteps < 1.5
    let baseline = 1
    echo "step_guard 1" >> info.txt
  end
end
if $&weakpin > 0.5
  if $&weaksteps < 1.5
    let baseline = 2
    echo "step_weak 1" >> info.txt
  end
end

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

    dc vf 0 $vddv $sweep
    let xin = v(xa)
    let yout = v(ya)
    let yin = v(yb)
    let xout = v(xb)
    setscale xin
    wrdata snm_{$condition}_c{$code}_a.dat yout
    setscale yin
    wrdata snm_{$condition}_c{$code}_b.dat xout
    echo "snm stage: code $code $condition written"
    destroy all
  end

  if baseline > 0.5
    if baseline < 1.5
      alter vg dc=0
    else
      alter vpw dc=0
    end
    alter vin1 dc=$vddv
    alter vin3 dc=$vddv
    dc vf 0 $vddv $sweep
    let xin = v(xa)
    let yout = v(ya)
    let yin = v(yb)
    let xout = v(xb)
    setscale xin
    wrdata snm_base_rsnm_l_c{$code}_a.dat yout
    setscale yin
    wrdata snm_base_rsnm_l_c{$code}_b.dat xout
    echo "snm stage: code $code rsnm_l with the step's pin low written"
    destroy all

    * STEP CURRENTS AT N1 = VDD/2
    * unit: n1 inverter pulling up, then down, with n3 low; sink: n3 high, pin low then
    * high; source: n3 low, pin high. The source's pin-low point is the unit's first one.
    alter rya r=1
    alter vf dc=$&half
    alter vin3 dc=0
    compose levels1 values 0 $vddv 0 0 0
    compose levels3 values 0 0 $vddv $vddv 0
    compose pins values 0 0 0 1 1
    echo "vdd $vddv" > steps_c{$code}.txt
    set point = 0
    foreach name up down sink_off sink_on source_on
      let level = levels1[$point]
      alter vin1 dc=$&level
      let level = levels3[$point]
      alter vya dc=$&level
      let level = pins[$point]*$vddv
      if baseline < 1.5
        alter vg dc=$&level
      else
        alter vpw dc=$&level
      end
      op
      let current = i(vsa)
      echo "$name $&current" >> steps_c{$code}.txt
      destroy all
      let next = $point + 1
      set point = "$&next"
    end
    alter rya r=1e12
    alter vf dc=0
    if baseline < 1.5
      alter vg dc=$vddv
    else
      alter vpw dc=$vddv
    end
  end
end
.endc
.end
