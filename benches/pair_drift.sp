pair_drift: ratio drift from 1.2 V and 27 C to the supply and temperature ends

.param code=64
.include benches/common/dut.inc
.include benches/common/reference.inc
.include benches/common/conditioning.inc
.include benches/common/trim_lines_ratio.inc
.include benches/common/pair_sources.inc
Btemperature temperature 0 V=temper

.control
* Every point is a ratio read after the precondition. Ring B's switch is on
* from the operating point, which with ring B clamped fails to converge at
* 1.32 V and -40 C in some mismatch draws. The precondition grounds every
* bottom plate whatever ring B's state before. The mismatch draw is made when
* the deck is parsed and kept across alterparam and reset. The run returns to
* 1.2 V and 27 C at the end, and return_shift_pct shows that the draw did not
* change.
alterparam b_powered = 1

* POINTS
* Each point's ratio is kept in the constant plot, current until the first
* analysis. A reset restores the temperature of the deck's .temp line, so each
* point sets its own after the reset, here and not in a script, where ngspice
* ignores it. The supply and temperature seen are printed as a check.
foreach point ratio_base ratio_1v08_m40c ratio_1v08_125c ratio_1v32_m40c ratio_1v32_125c ratio_return
  let $point = 0
end

alterparam vdd = 1.2
reset
option temp = 27
save v(vdd) v(temperature)
benches/common/ratio ratio_base 2 6 10p 150n
let const.ratio_base = ratio_base
let supply_ratio_base = v(vdd)[0]
let temperature_ratio_base = v(temperature)[0]
print supply_ratio_base temperature_ratio_base

alterparam vdd = 1.08
reset
option temp = -40
save v(vdd) v(temperature)
benches/common/ratio ratio_1v08_m40c 2 6 10p 150n
let const.ratio_1v08_m40c = ratio_1v08_m40c
let supply_ratio_1v08_m40c = v(vdd)[0]
let temperature_ratio_1v08_m40c = v(temperature)[0]
print supply_ratio_1v08_m40c temperature_ratio_1v08_m40c

alterparam vdd = 1.08
reset
option temp = 125
save v(vdd) v(temperature)
benches/common/ratio ratio_1v08_125c 2 6 10p 150n
let const.ratio_1v08_125c = ratio_1v08_125c
let supply_ratio_1v08_125c = v(vdd)[0]
let temperature_ratio_1v08_125c = v(temperature)[0]
print supply_ratio_1v08_125c temperature_ratio_1v08_125c

alterparam vdd = 1.32
reset
option temp = -40
save v(vdd) v(temperature)
benches/common/ratio ratio_1v32_m40c 2 6 10p 150n
let const.ratio_1v32_m40c = ratio_1v32_m40c
let supply_ratio_1v32_m40c = v(vdd)[0]
let temperature_ratio_1v32_m40c = v(temperature)[0]
print supply_ratio_1v32_m40c temperature_ratio_1v32_m40c

alterparam vdd = 1.32
reset
option temp = 125
save v(vdd) v(temperature)
benches/common/ratio ratio_1v32_125c 2 6 10p 150n
let const.ratio_1v32_125c = ratio_1v32_125c
let supply_ratio_1v32_125c = v(vdd)[0]
let temperature_ratio_1v32_125c = v(temperature)[0]
print supply_ratio_1v32_125c temperature_ratio_1v32_125c

alterparam vdd = 1.2
reset
option temp = 27
save v(vdd) v(temperature)
benches/common/ratio ratio_return 2 6 10p 150n
let const.ratio_return = ratio_return
let supply_ratio_return = v(vdd)[0]
let temperature_ratio_return = v(temperature)[0]
print supply_ratio_return temperature_ratio_return

* DRIFT
* The largest change of the ratio from its 1.2 V, 27 C value, in percent.
setplot const
let least = ratio_base
foreach point ratio_1v08_m40c ratio_1v08_125c ratio_1v32_m40c ratio_1v32_125c ratio_return
  if $point < least
    let least = $point
  end
end
if least > 0
  let drift_pct = 0
  foreach end ratio_1v08_m40c ratio_1v08_125c ratio_1v32_m40c ratio_1v32_125c
    let shift = abs($end/ratio_base - 1)*100
    if shift > drift_pct
      let drift_pct = shift
    end
  end
  let return_shift_pct = (ratio_return/ratio_base - 1)*100
  print drift_pct return_shift_pct
else
  echo "drift_pct not measured: a point has no ratio"
end
rusage time
.endc
.end
