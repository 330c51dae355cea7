* Binary trim search for the ring benches
* Expects the variable vddv; leaves the code in variable code and its frequency (Hz) in freq.
* The ring starts from 1100, one of its own running states, so each step needs only a few cycles.
* A code too slow for four edges in 14 ns (about 300 MHz) leaves its measures at 0 and counts as too slow.
.control
let tmp = $vddv/2
set vhalf = "$&tmp"
alter vp1 dc=$vddv
alter vp2 dc=$vddv
alter vp3 dc=0
alter vp4 dc=0
set low = 0
set high = 15
set code = -1
set freq = 0
set err = 1e12
set pass = 0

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
  tran 10p 14n
  let tsa = 0
  let tsb = 0
  meas tran tsa when v(xdut.n1)=$vhalf rise=2
  meas tran tsb when v(xdut.n1)=$vhalf rise=4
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
.endc
