.subckt ring_reference en off c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 clk_div vdd vss

* Ring B is joined exactly as ring A in ring_monitor_analog, on the same trim
* lines, so that the two differ only by their mismatch. Its switch is the one
* that the logic drives, and cuts the supply while no ratio is read.
Xswitch vdd off vdd_switched vss supply_switch
Xfilter vdd_switched vdd_ring vss supply_filter
Xcore en c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 tap vdd vdd_ring vss ring_core
Xdivider tap en clk_div vdd vss divider

.ends ring_reference
