divider_alone: drawn divider driven by the drawn core at the lowest-load code

* The core runs behind the supply filter, and clk_div drives the root buffer
* of the logic's clk_div tree on a supply of its own, as in the ring monitor.
.param code=0
.csparam vdd_half={vdd/2}
.include analog/supply_filter.sp
.include benches/common/conditioning.inc
.include analog/divider.sp
.include analog/ring_core.sp
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_drive en 2.5k
Xfilter vdd vdd_ring 0 supply_filter
Xcore en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ tap vdd vdd_ring 0 ring_core
Xdivider tap en clk_div vdd 0 divider
Vlogic vdd_logic 0 {vdd}
Xload clk_div_buffered clk_div vdd_logic 0 sg13g2_buf_4

.control
* clk_div rises on every fourth tap rise from the first, so clk_div rises 3
* to 7 span tap rises 9 to 25, each window 16 ring periods. The run stops at
* tap rise 27, which comes near 165 ns at ss, or else at 250 ns.
benches/common/run_to_rise tap $&vdd_half 27 10p 250n v(clk_div)
benches/common/frequency f_tap_mhz tap $&vdd_half 9 25
benches/common/frequency f_clk_div_mhz clk_div $&vdd_half 3 7
if f_tap_mhz > 0 and f_clk_div_mhz > 0
  let div_ratio_code0 = f_tap_mhz/f_clk_div_mhz
  print div_ratio_code0
end
.endc
.end
