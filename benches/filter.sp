filter: drop across the supply filter and its time constant

.param code=0 en_level={vdd}
.include benches/common/dut.inc
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 dc {vdd} ac 1
Ven en_drive 0 pwl(0 0 1n 0 1.1n {en_level})
Ren en_drive en 2.5k

.control
* DROP
* Mean over whole ring periods at both ends of the trim range; the larger counts.
let drop_code0_mv = 0
let drop_code127_mv = 0

alterparam code = 0
reset
benches/common/run_to_rise xdut.tap $&vdd_half 10 20p 250n v(vdd) v(xdut.vdd_ring)
benches/common/frequency f_code0_mhz xdut.tap $&vdd_half 4 10
if f_code0_mhz > 0
  let drop = v(vdd) - v(xdut.vdd_ring)
  meas tran drop_code0 avg drop from=edge_first to=edge_last
  let drop_code0_mv = drop_code0*1e3
  print drop_code0_mv
  let const.drop_code0_mv = drop_code0_mv
end

alterparam code = 127
reset
benches/common/run_to_rise xdut.tap $&vdd_half 10 20p 250n v(vdd) v(xdut.vdd_ring)
benches/common/frequency f_code127_mhz xdut.tap $&vdd_half 4 10
if f_code127_mhz > 0
  let drop = v(vdd) - v(xdut.vdd_ring)
  meas tran drop_code127 avg drop from=edge_first to=edge_last
  let drop_code127_mv = drop_code127*1e3
  print drop_code127_mv
  let const.drop_code127_mv = drop_code127_mv
end

setplot const
if drop_code0_mv > 0 and drop_code127_mv > 0
  let drop_mv = drop_code127_mv
  if drop_code0_mv > drop_code127_mv
    let drop_mv = drop_code0_mv
  end
  print drop_mv
end

* TIME CONSTANT
* Small-signal path from VDD to VDD_RING with the core disabled.
alterparam en_level = 0
reset
save v(xdut.vdd_ring)
ac dec 40 1meg 100g
let f_corner = 0
meas ac f_corner when vdb(xdut.vdd_ring)=-3.0103 fall=1
if f_corner > 0
  let tau_ns = 1e9/(2*pi*f_corner)
  print tau_ns
end
.endc
.end
