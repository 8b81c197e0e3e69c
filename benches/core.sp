core: drawn ring core alone at the lowest-load code

* The core runs behind the supply filter and drives the divider, as in the
* ring monitor, so its tap sees its real load.
.param code=0
.csparam vdd_half={vdd/2}
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_drive en 2.5k
.include benches/common/blocks.inc

.control
benches/common/run_to_rise tap $&vdd_half 18 10p 250n
benches/common/frequency f_code0_mhz tap $&vdd_half 6 18
.endc
.end
