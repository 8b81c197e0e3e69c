filter_alone: drawn supply filter loaded by the drawn core, enable low

* The disabled core loads VDD_RING with its devices' capacitance and leakage,
* and the divider hangs on the tap as in the ring monitor.
.param code=0
.include benches/common/conditioning.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 dc {vdd} ac 1
Ven en_drive 0 0
Ren en_drive en 2.5k
.include benches/common/blocks.inc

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
