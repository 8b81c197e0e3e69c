span: ring frequency at the lowest- and highest-load codes

.param code=0 en_level={vdd}
.include benches/common/dut.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {en_level})
Ren en_drive en 2.5k

.control
save v(xdut.tap) v(clk_div)

* CODE 0
alterparam code = 0
reset
tran 10p 100n
meas tran ring_start when v(xdut.tap)=$&vdd_half rise=6
meas tran ring_end when v(xdut.tap)=$&vdd_half rise=18
meas tran div_start when v(clk_div)=$&vdd_half rise=2
meas tran div_end when v(clk_div)=$&vdd_half rise=5
let f_code0_mhz = 12/(ring_end - ring_start)/1e6
let div_ratio_code0 = (div_end - div_start)/3/((ring_end - ring_start)/12)
print f_code0_mhz div_ratio_code0

* CODE 127
alterparam code = 127
reset
tran 10p 260n
meas tran ring_start when v(xdut.tap)=$&vdd_half rise=6
meas tran ring_end when v(xdut.tap)=$&vdd_half rise=18
meas tran div_start when v(clk_div)=$&vdd_half rise=2
meas tran div_end when v(clk_div)=$&vdd_half rise=5
let f_code127_mhz = 12/(ring_end - ring_start)/1e6
let div_ratio_code127 = (div_end - div_start)/3/((ring_end - ring_start)/12)
print f_code127_mhz div_ratio_code127
.endc
.end
