filter: drop across the supply filter and its time constant

.param code=0 en_level={vdd}
.include benches/common/dut.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 dc {vdd} ac 1
Ven en_drive 0 pwl(0 0 1n 0 1.1n {en_level})
Ren en_drive en 2.5k

.control
save v(xdut.tap) v(vdd) v(xdut.vdd_ring)

* DROP
* Mean over whole ring periods at both ends of the trim range; the larger counts.
alterparam code = 0
reset
tran 10p 60n
meas tran ring_start when v(xdut.tap)=$&vdd_half rise=4
meas tran ring_end when v(xdut.tap)=$&vdd_half rise=10
let drop = v(vdd) - v(xdut.vdd_ring)
meas tran drop_code0 avg drop from=ring_start to=ring_end
let drop_code0_mv = drop_code0*1e3
print drop_code0_mv

alterparam code = 127
reset
tran 10p 160n
meas tran ring_start when v(xdut.tap)=$&vdd_half rise=4
meas tran ring_end when v(xdut.tap)=$&vdd_half rise=10
let drop = v(vdd) - v(xdut.vdd_ring)
meas tran drop_code127 avg drop from=ring_start to=ring_end
let drop_code127_mv = drop_code127*1e3
print drop_code127_mv
let drop_mv = drop_code127_mv
if tran1.drop_code0_mv > drop_code127_mv
  let drop_mv = tran1.drop_code0_mv
end
print drop_mv

* TIME CONSTANT
* Small-signal path from VDD to VDD_RING with the core disabled.
alterparam en_level = 0
reset
ac dec 40 1meg 100g
meas ac f_corner when vdb(xdut.vdd_ring)=-3.0103 fall=1
let tau_ns = 1e9/(2*pi*f_corner)
print tau_ns
.endc
.end
