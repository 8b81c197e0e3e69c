switch_alone: drawn supply switch, on, in series with the drawn filter, loaded by the drawn core at code 0

* The switch feeds the filter as in ring_monitor_analog, with off at ground.
* The divider hangs on the tap as in the ring monitor, on VDD ahead of the
* switch, so its current stays out of the drop.
.param code=0
.csparam vdd_half={vdd/2}
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_drive en 2.5k

.include analog/supply_switch.sp
.include analog/supply_filter.sp
.include analog/divider.sp
.include analog/ring_core.sp
Xswitch vdd 0 vdd_switched 0 supply_switch
Xfilter vdd_switched vdd_ring 0 supply_filter
Xcore en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ tap vdd vdd_ring 0 ring_core
Xdivider tap en clk_div vdd 0 divider

.control
* DROP
* Mean over tap rises 4 to 10, the window of the filter bench at code 0.
benches/common/run_to_rise tap $&vdd_half 10 20p 250n v(vdd) v(vdd_switched) v(vdd_ring)
benches/common/frequency f_code0_mhz tap $&vdd_half 4 10
if f_code0_mhz > 0
  let drop = v(vdd) - v(vdd_ring)
  let header = v(vdd) - v(vdd_switched)
  meas tran drop_mean avg drop from=edge_first to=edge_last
  meas tran header_mean avg header from=edge_first to=edge_last
  let drop_mv = drop_mean*1e3
  let header_drop_mv = header_mean*1e3
  print drop_mv header_drop_mv
end
.endc
.end
