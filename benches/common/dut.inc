* DEVICE UNDER TEST
* The divider's load is the root buffer of the routed logic's clk_div tree
* (sg13g2_buf_4), on a supply of its own so that the analog current is measured
* alone.
.csparam vdd_half={vdd/2}
.include analog/ring_core.sp
.include analog/ring_monitor_analog.sp
Xdut en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ clk_div vdd 0 ring_monitor_analog
Vlogic vdd_logic 0 {vdd}
Xload clk_div_buffered clk_div vdd_logic 0 sg13g2_buf_4
