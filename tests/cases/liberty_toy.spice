* Stand-in for an analog macro with known pin capacitances: en 5 fF, off
* 200 fF, c0 10 fF to vdd and 1 fF to f0, f0 2 fF and 1 fF to c0. clk_div
* follows en through 10 kohm into the bench's load.
.subckt toy_macro en off c0
+ f0 clk_div vdd vss
Cen en vss 5f
Coff off vss 200f
Cc0 c0 vdd 10f
Cf0 f0 vss 2f
Ccouple c0 f0 1f
Efollow follow vss en vss 1
Rfollow follow clk_div 10k
.ends toy_macro
