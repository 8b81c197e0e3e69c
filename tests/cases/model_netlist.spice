* Stand-in for an extracted netlist, cell names and ring nodes only
.subckt ring_core en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ tap vdd vdd_ring vss
X0 n1 n0 cap_cmim l=1.145u w=1.14u
X1 n3 n2 cap_cmim l=1.145u w=1.14u
X2 n5 n4 cap_cmim l=1.145u w=1.14u
X3 n6 vss cap_cmim l=1.145u w=1.14u
.ends ring_core
.subckt divider clk en clk_div vdd vss
.ends divider
.subckt supply_filter vdd vdd_ring vss
.ends supply_filter
.subckt sg13g2_buf_4 X A VDD VSS
.ends sg13g2_buf_4
