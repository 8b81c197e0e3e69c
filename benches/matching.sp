matching: ring frequency at mid code, one mismatch sample a run

.param code=64
.include benches/common/dut.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_drive en 2.5k

.control
save v(xdut.tap)
tran 10p 70n
meas tran ring_start when v(xdut.tap)=$&vdd_half rise=4
meas tran ring_end when v(xdut.tap)=$&vdd_half rise=10
let f_mhz = 6/(ring_end - ring_start)/1e6
print f_mhz
.endc
.end
