reference_macro: assembled reference ring B at the lowest-load code

* The whole of ring B (switch, filter, core, divider and the straps between
* them) is the extracted netlist of its layout. Its switch is held on by the
* logic's off line from the start, and its clk_div drives the root buffer of
* a clk_div tree on the logic's own supply.
.param code=0
.csparam vdd_half={vdd/2}
.include analog/ring_core.sp
.include analog/ring_reference.sp
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Xdut en off c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ clk_div vdd 0 ring_reference
Vlogic vdd_logic 0 {vdd}
Xload clk_div_buffered clk_div vdd_logic 0 sg13g2_buf_4

Vdd vdd 0 {vdd}
Voff off_drive 0 0
Roff off_drive off 2.5k
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_drive en 2.5k

.control
benches/common/run_to_rise xdut.tap $&vdd_half 18 10p 250n v(clk_div)
benches/common/frequency f_code0_mhz xdut.tap $&vdd_half 6 18
benches/common/frequency f_clk_div_code0_mhz clk_div $&vdd_half 2 5
.endc
.end
