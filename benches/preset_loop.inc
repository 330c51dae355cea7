* Runs each of the 16 preset states and writes preset_NN.dat and info.txt
* A run is checked every ring period and stops once all four nodes have kept full swing for three periods
* more, so a ring that swings once on its way to a halt runs on.
* A run with static nodes stops after 20 periods, any other after 40, and a running one never before the
* deck's tmin. Swing is taken over the deck's window, in periods, and held swing is hold_swing of vdd.
* Against a 10 ps step cap, 20 ps moves the noise-free start-up at ss_cold by 0.03 cycles (doc/cpu.md).
* Where the trim search found no running code, info.txt says freq_mhz 0 and the measure fails the run.
* A deck that sets states_only to 1 is judged by its started and halted states alone, and its preset runs
* take reltol 1e-3. The others keep the deck's 1e-4, because at 1e-3 the cycles from a tie preset moved by
* up to 1.4 cycles at ss_cold with the noise at its estimate (doc/cpu.md).
.control
if $states_only = 1
  option reltol=1e-3
end
if $freq = 0
  echo "vdd $vddv" > info.txt
  echo "release_ns 1.0" >> info.txt
  echo "freq_mhz 0" >> info.txt
  echo "code $code" >> info.txt
  echo "preset loop: no code oscillates, so no preset state is run"
  quit
end
let tmp = 1/$freq
set period = "$&tmp"
let tmp = 1n + 40/$freq
set tlong = "$&tmp"
let tmp = 1n + 20/$freq
set tstatic = "$&tmp"
let tmp = 1n/1n
echo "vdd $vddv" > info.txt
echo "release_ns 1.0" >> info.txt
let tmp = $freq/1e6
echo "freq_mhz $&tmp" >> info.txt
echo "code $code" >> info.txt
set state = 0
while $state < 16
  let p1 = floor($state/8)*$vddv
  let p2 = (floor($state/4) - 2*floor($state/8))*$vddv
  let p3 = (floor($state/2) - 2*floor($state/4))*$vddv
  let p4 = ($state - 2*floor($state/2))*$vddv
  alter vp1 dc=$&p1
  alter vp2 dc=$&p2
  alter vp3 dc=$&p3
  alter vp4 dc=$&p4
  let tmp = 1n + 2*$period
  set tcheck = "$&tmp"
  set tstop = 0
  set tfull = 0
  delete all
  stop when time > $tcheck
  tran 20p $tlong
  while $tstop = 0
    let tmp = $tcheck - $window*$period
    set tfrom = "$&tmp"
    meas tran s1 pp v(xdut.n1) from=$tfrom to=$tcheck
    meas tran s2 pp v(xdut.n2) from=$tfrom to=$tcheck
    meas tran s3 pp v(xdut.n3) from=$tfrom to=$tcheck
    meas tran s4 pp v(xdut.n4) from=$tfrom to=$tcheck
    let smin = min(s1, min(s2, min(s3, s4)))
    let smax = max(s1, max(s2, max(s3, s4)))
    if smin > $hold_swing*$vddv
      if $tfull = 0
        let tmp = $tcheck + 3*$period
        set tfull = "$&tmp"
      else
        if $tcheck > $tfull
          if $tcheck > $tmin
            set tstop = "$tcheck"
          end
        end
      end
    else
      set tfull = 0
      if smax < 0.01*$vddv
        if $tcheck > $tstatic
          set tstop = "$tcheck"
        end
      end
    end
    if $tstop = 0
      let tmp = $tcheck + $period
      set tcheck = "$&tmp"
    else
      set tcheck = "$tstop"
    end
    if $tcheck > $tlong
      set tstop = "$tlong"
      set tcheck = "$tlong"
    end
    delete all
    stop when time > $tcheck
    resume
    if $tstop > 0
      break
    end
  end
  let n1 = v(xdut.n1)
  let n2 = v(xdut.n2)
  let n3 = v(xdut.n3)
  let n4 = v(xdut.n4)
  let ph0 = v(ph0)
  let ph90 = v(ph90)
  let ph180 = v(ph180)
  let ph270 = v(ph270)
  let i_viref = i(viref)
  if $state < 10
    wrdata preset_0{$state}.dat n1 n2 n3 n4 ph0 ph90 ph180 ph270 i_viref
  else
    wrdata preset_{$state}.dat n1 n2 n3 n4 ph0 ph90 ph180 ph270 i_viref
  end
  echo "preset $state: ran to $tcheck"
  destroy all
  let tmp = $state + 1
  set state = "$&tmp"
end
.endc
