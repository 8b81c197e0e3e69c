filter_alone: drawn supply filter loaded by the drawn core, enable low

* The disabled core loads VDD_RING with its devices' capacitance and leakage,
* and the divider hangs on the tap as in the ring monitor.
.param code=0
.include analog/supply_filter.sp
.include benches/common/conditioning.inc
.include analog/divider.sp
.include analog/ring_core.sp
.include benches/common/trim_lines.inc

Vdd vdd 0 dc {vdd} ac 1
Ven en_drive 0 0
Ren en_drive en 2.5k
Xfilter vdd vdd_ring 0 supply_filter
Xcore en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ tap vdd vdd_ring 0 ring_core
Xdivider tap en clk_div vdd 0 divider

.control
* TIME CONSTANT
* Small-signal path from VDD to VDD_RING; the corner is read at -3 dB.
save v(vdd_ring)
ac dec 100 1meg 100g
let f_corner = 0
meas ac f_corner when vdb(vdd_ring)=-3.0103 fall=1
if f_corner > 0
  let tau_ns = 1e9/(2*pi*f_corner)
  print tau_ns
end
.endc
.end
