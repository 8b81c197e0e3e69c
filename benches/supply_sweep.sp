supply_sweep: ring frequency over the supply range at mid code

.param code=64 supply={vdd}
.include benches/common/dut.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {supply}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {supply})
Ren en_drive en 2.5k

.control
save v(xdut.tap)
let previous = 0
let falls = 0
foreach value 1.08 1.14 1.2 1.26 1.32
  setplot const
  alterparam supply = $value
  reset
  tran 10p 140n
  meas tran ring_start when v(xdut.tap)={$value/2} rise=4
  meas tran ring_end when v(xdut.tap)={$value/2} rise=10
  let f_supply_mhz = 6/(ring_end - ring_start)/1e6
  print f_supply_mhz
  if f_supply_mhz <= const.previous
    let const.falls = const.falls + 1
  end
  let const.previous = f_supply_mhz
end
setplot const
print falls
.endc
.end
