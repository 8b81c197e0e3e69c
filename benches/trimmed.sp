trimmed: code nearest 200 MHz by bisection, its frequency and supply current

.param code=64
.include benches/common/dut.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_drive en 2.5k

.control
save v(xdut.tap) i(Vdd)

* BISECTION
* Frequency falls with code. The search keeps low above and high below 200 MHz.
let low = 0
let high = 127
let f_low = 0
let f_high = 0
while high - low > 1
  setplot const
  let middle = floor((low + high)/2)
  alterparam code = $&middle
  reset
  tran 10p 80n
  meas tran ring_start when v(xdut.tap)=$&vdd_half rise=4
  meas tran ring_end when v(xdut.tap)=$&vdd_half rise=10
  let f_search_mhz = 6/(ring_end - ring_start)/1e6
  print f_search_mhz
  if f_search_mhz > 200
    let const.low = const.middle
    let const.f_low = f_search_mhz
  else
    let const.high = const.middle
    let const.f_high = f_search_mhz
  end
end
setplot const

* ENDS
* An end that the search never measured is measured now.
if f_low = 0
  alterparam code = 0
  reset
  tran 10p 120n
  meas tran ring_start when v(xdut.tap)=$&vdd_half rise=4
  meas tran ring_end when v(xdut.tap)=$&vdd_half rise=10
  let f_search_mhz = 6/(ring_end - ring_start)/1e6
  print f_search_mhz
  let const.f_low = f_search_mhz
end
setplot const
if f_high = 0
  alterparam code = 127
  reset
  tran 10p 120n
  meas tran ring_start when v(xdut.tap)=$&vdd_half rise=4
  meas tran ring_end when v(xdut.tap)=$&vdd_half rise=10
  let f_search_mhz = 6/(ring_end - ring_start)/1e6
  print f_search_mhz
  let const.f_high = f_search_mhz
end
setplot const

* TRIMMED CODE
let trim_code = high
if abs(f_low - 200) <= abs(f_high - 200)
  let trim_code = low
end
print trim_code

* Current is averaged over whole ring periods.
alterparam code = $&trim_code
reset
tran 10p 80n
meas tran ring_start when v(xdut.tap)=$&vdd_half rise=4
meas tran ring_end when v(xdut.tap)=$&vdd_half rise=10
meas tran supply_current avg i(Vdd) from=ring_start to=ring_end
let f_trimmed_mhz = 6/(ring_end - ring_start)/1e6
let i_enabled_ua = -supply_current*1e6
print f_trimmed_mhz i_enabled_ua
.endc
.end
