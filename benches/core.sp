core: drawn ring core alone at the lowest-load code

* The core runs behind the supply filter and drives the divider, as in the
* ring monitor, so its tap sees its real load.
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

.control
save v(tap)
tran 10p 100n
meas tran ring_start when v(tap)=$&vdd_half rise=6
meas tran ring_end when v(tap)=$&vdd_half rise=18
let f_code0_mhz = 12/(ring_end - ring_start)/1e6
print f_code0_mhz
.endc
.end
