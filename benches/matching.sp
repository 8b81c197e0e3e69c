matching: ring frequency at mid code, one mismatch sample a run

.param code=64
.include benches/common/dut.inc
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_drive en 2.5k

.control
benches/common/run_to_rise xdut.tap $&vdd_half 10 20p 250n
benches/common/frequency f_mhz xdut.tap $&vdd_half 4 10
.endc
.end
