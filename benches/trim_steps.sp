trim_steps: adjacent steps over the lowest-load segment and the coarse boundaries

.param code=0
.include benches/common/dut.inc
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_drive en 2.5k

.control
let codes = vector(29)
let freqs = vector(29)
let index = 0
let missing = 0

* CODES
* 0 to 16, then both sides of every later coarse boundary
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 31 32 47 48 63 64 79 80 95 96 111 112
  setplot const
  alterparam code = $value
  reset
  benches/common/run_to_rise xdut.tap $&vdd_half 10 10p 250n
  benches/common/frequency f_mhz xdut.tap $&vdd_half 4 10
  let const.codes[const.index] = $value
  let const.freqs[const.index] = f_mhz
  if f_mhz = 0
    let const.missing = const.missing + 1
  end
  let const.index = const.index + 1
end
setplot const

* STEPS
* A step joins two codes one apart. A reversal is a step that fails to lower
* the frequency.
let max_step_pct = 0
let reversals = 0
let index = 1
while index < 29
  if codes[index] - codes[index - 1] = 1
    let step = 100*(freqs[index - 1] - freqs[index])/freqs[index - 1]
    if step > max_step_pct
      let max_step_pct = step
    end
    if step <= 0
      let reversals = reversals + 1
    end
  end
  let index = index + 1
end
if missing = 0
  print max_step_pct reversals
else
  echo "max_step_pct and reversals not measured: codes without a frequency"
end
.endc
.end
