supply_sweep: ring frequency over the supply range at mid code

.param code=64 supply={vdd}
.include benches/common/dut.inc
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {supply}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {supply})
Ren en_drive en 2.5k

.control
let previous = 0
let falls = 0
let missing = 0
foreach value 1.08 1.14 1.2 1.26 1.32
  setplot const
  alterparam supply = $value
  reset
  let half_supply = $value/2
  benches/common/run_to_rise xdut.tap $&half_supply 7 20p 175n
  benches/common/frequency f_supply_mhz xdut.tap $&half_supply 3 7
  if f_supply_mhz = 0
    let const.missing = const.missing + 1
  end
  if f_supply_mhz <= const.previous
    let const.falls = const.falls + 1
  end
  let const.previous = f_supply_mhz
end
setplot const
if missing = 0
  print falls
else
  echo "falls not measured: supply steps without a frequency"
end
.endc
.end
