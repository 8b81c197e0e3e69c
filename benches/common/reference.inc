* REFERENCE RING
* Ring B beside the device under test, its clk_div loaded like ring A's by the
* root buffer of a clk_div tree on the logic's supply. Include it after
* dut.inc, which sets up that supply.
.include analog/ring_reference.sp
Xref en_b off_b c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ clk_div_b vdd 0 ring_reference
Xload_b clk_div_b_buffered clk_div_b vdd_logic 0 sg13g2_buf_4
