span: ring frequency at the lowest- and highest-load codes

.param code=0 en_level={vdd}
.include benches/common/dut.inc
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {en_level})
Ren en_drive en 2.5k

.control
* Each run stops at tap rise 18. clk_div rises on every fourth tap rise from the
* first, so its rise 5 follows tap rise 17 by the divider's delay.

* CODE 0
alterparam code = 0
reset
benches/common/run_to_rise xdut.tap $&vdd_half 18 10p 450n v(clk_div)
benches/common/frequency f_code0_mhz xdut.tap $&vdd_half 6 18
benches/common/frequency f_clk_div_code0_mhz clk_div $&vdd_half 2 5
if f_code0_mhz > 0 and f_clk_div_code0_mhz > 0
  let div_ratio_code0 = f_code0_mhz/f_clk_div_code0_mhz
  print div_ratio_code0
end

* CODE 127
alterparam code = 127
reset
benches/common/run_to_rise xdut.tap $&vdd_half 18 10p 450n v(clk_div)
benches/common/frequency f_code127_mhz xdut.tap $&vdd_half 6 18
benches/common/frequency f_clk_div_code127_mhz clk_div $&vdd_half 2 5
if f_code127_mhz > 0 and f_clk_div_code127_mhz > 0
  let div_ratio_code127 = f_code127_mhz/f_clk_div_code127_mhz
  print div_ratio_code127
end
.endc
.end
