divider_alone: drawn divider driven by the drawn core at the lowest-load code

* The core runs behind the supply filter, and clk_div drives the root buffer
* of the logic's clk_div tree on a supply of its own, as in the ring monitor.
.param code=0
.csparam vdd_half={vdd/2}
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_drive en 2.5k
.include benches/common/blocks.inc
Vlogic vdd_logic 0 {vdd}
Xload clk_div_buffered clk_div vdd_logic 0 sg13g2_buf_4

.control
* clk_div rises on every fourth tap rise from the first, so clk_div rises 2
* to 5 span tap rises 5 to 17, each window 12 ring periods. The run stops at
* tap rise 18, which comes near 110 ns at ss, or else at 450 ns.
benches/common/run_to_rise tap $&vdd_half 18 10p 450n v(clk_div)
benches/common/frequency f_tap_mhz tap $&vdd_half 5 17
benches/common/frequency f_clk_div_mhz clk_div $&vdd_half 2 5
if f_tap_mhz > 0 and f_clk_div_mhz > 0
  let div_ratio_code0 = f_tap_mhz/f_clk_div_mhz
  print div_ratio_code0
end
.endc
.end
