macro: assembled analog macro at the lowest-load code

* The whole macro (filter, core, divider and the straps between them) is the
* extracted netlist of its layout. The tap is the core-to-divider strap.
.param code=0 en_level={vdd}
.include benches/common/dut.inc
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {en_level})
Ren en_drive en 2.5k

.control
benches/common/run_to_rise xdut.tap $&vdd_half 18 10p 250n v(clk_div)
benches/common/frequency f_code0_mhz xdut.tap $&vdd_half 6 18
benches/common/frequency f_clk_div_code0_mhz clk_div $&vdd_half 2 5
.endc
.end
