* Stand-in for an analog macro with known pin capacitances: en 5 fF, off
* 200 fF, c0 11 fF and f0 3 fF, each partly to vdd and partly to vss. clk_div
* follows en through 10 kohm into the bench's load.
.subckt toy_macro en off c0
+ f0 clk_div vdd vss
Cen en vss 5f
Coff off vss 200f
Cc0 c0 vdd 10f
Cc0_vss c0 vss 1f
Cf0 f0 vss 2f
Cf0_vdd f0 vdd 1f
Efollow follow vss en vss 1
Rfollow follow clk_div 10k
.ends toy_macro
