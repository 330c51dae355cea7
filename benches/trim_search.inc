* Binary trim search for the ring benches
* Expects the variable vddv; leaves the code in variable code and its frequency (Hz) in freq.
* The ring starts from 1100, one of its own running states, so each step needs only a few cycles.
* A step runs to 11 ns, which holds four rising edges of n1 down to about 415 MHz. A slower
* code is run again to 14 ns, and one too slow for four edges there (about 300 MHz) leaves
* its measures at 0 and counts as too slow.
.control
let tmp = $vddv/2
set vhalf = "$&tmp"
alter vp1 dc=$vddv
alter vp2 dc=$vddv
alter vp3 dc=0
alter vp4 dc=0

* SEARCH TOLERANCE
* The search needs the frequency alone, so its runs take reltol 1e-3 and a 20 ps step cap,
* as the command benches do. The deck's own reltol is restored after the search.
set deck_reltol = "$reltol"
option reltol=1e-3

set low = 0
set high = 15
set code = -1
set freq = 0
set err = 1e12
set pass = 0

* FIXED CODE
* A trim_code of 0 to 15 replaces the search by one run at that code, so that a ring
* bench can be run at the trim bench's choice.
set fixed = "$&trim_code"
if $fixed >= 0
  set low = "$fixed"
  set high = "$fixed"
  set pass = 3
end

* Four halvings leave low = high, with both low and low + 1 already measured,
* except code 0 when every code tried ran at 500 MHz or above. Only that code
* gets a fifth run.
while $pass < 5
  if $pass < 4
    let tmp = floor(($low + $high + 1)/2)
  else
    if $low > 0
      break
    end
    if $fixed >= 0
      break
    end
    let tmp = 0
  end
  set try = "$&tmp"
  let b0 = ($try - 2*floor($try/2))*$vddv
  let b1 = (floor($try/2) - 2*floor($try/4))*$vddv
  let b2 = (floor($try/4) - 2*floor($try/8))*$vddv
  let b3 = floor($try/8)*$vddv
  alter vt0 dc=$&b0
  alter vt1 dc=$&b1
  alter vt2 dc=$&b2
  alter vt3 dc=$&b3
  tran 20p 11n
  let tsa = 0
  let tsb = 0
  meas tran tsa when v(xdut.n1)=$vhalf rise=2
  meas tran tsb when v(xdut.n1)=$vhalf rise=4
  if tsb = 0
    destroy all
    tran 20p 14n
    let tsa = 0
    let tsb = 0
    meas tran tsa when v(xdut.n1)=$vhalf rise=2
    meas tran tsb when v(xdut.n1)=$vhalf rise=4
  end
  let fnow = 0
  if tsb > tsa
    let fnow = 2/(tsb - tsa)
  end
  let enow = abs(fnow - 500e6)
  echo "trim search: code $try freq $&fnow"
  if enow < $err
    set err = "$&enow"
    set code = "$try"
    set freq = "$&fnow"
  end
  if $pass < 4
    if fnow < 500e6
      set low = "$try"
    else
      let tmp = $try - 1
      set high = "$&tmp"
    end
  end
  let tmp = $pass + 1
  set pass = "$&tmp"
  destroy all
end

* SET THE CHOSEN CODE
let b0 = ($code - 2*floor($code/2))*$vddv
let b1 = (floor($code/2) - 2*floor($code/4))*$vddv
let b2 = (floor($code/4) - 2*floor($code/8))*$vddv
let b3 = floor($code/8)*$vddv
alter vt0 dc=$&b0
alter vt1 dc=$&b1
alter vt2 dc=$&b2
alter vt3 dc=$&b3
echo "trim search: chose code $code at $freq Hz"
option reltol=$deck_reltol
.endc
