* FILTER, CORE AND DIVIDER
* The three drawn blocks joined as in ring_monitor_analog, without its straps.
* Include it after the deck's own sources, which keeps the node order, and so
* the solver's rounding, that the recorded figures came from.
.include analog/supply_filter.sp
.include analog/divider.sp
.include analog/ring_core.sp
Xfilter vdd vdd_ring 0 supply_filter
Xcore en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ tap vdd vdd_ring 0 ring_core
Xdivider tap en clk_div vdd 0 divider
