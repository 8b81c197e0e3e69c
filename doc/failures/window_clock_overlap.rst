Two clocks on the window clock select
=====================================

The first constraints for the ratio mode put two generated clocks on the
output of the window clock select, one from the gated ref_clk at 50 ns and
one from clk_div_b at 8 ns (``-add``), declared physically exclusive. Static
timing of the Yosys netlist accepted them, but ``signoff sim
signoff/ring_monitor.toml flow --corner tt`` stopped in clock tree synthesis
with "[ERROR CTS-0114] Clock window_b overlaps a previous clock." and gave no
figure.

Cause
-----

The clock tree synthesis of the flow builds one tree a clock net and refuses
a net that two clocks share.

Fix
---

The mux output carries one generated clock, ``window_clk``, from clk_div_b
at 8 ns. It is the faster of the two choices, so it also bounds the window
domain in the monitor mode, where the domain runs at 50 ns. A clock defined
on the mux output stops both clocks of its inputs there, so neither the gated
ref_clk nor clk_div_b reaches the window domain's flops under its own name.
