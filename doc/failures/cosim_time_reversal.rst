Co-simulation time reversal at ss
=================================

``counting`` at ss (``make counting CORNER=ss``) stopped with
``Error: time reversal (3.1006e-07->3.100518836e-07) in Icarus Shim VPI!``,
and the sign-off voids a run on any ngspice error. The same bench had passed
at tt.

Cause
-----

Icarus runs ahead to the time that ngspice asks for and cannot step back. When
ngspice then rejects a time step, its time falls behind the Verilog time, and
the shim reports an error whenever the gap exceeds one Verilog tick. With the
wrapper's 1 ps tick, any rejected step of more than 1 ps did so.

Fix
---

The wrapper's timescale is now 100 ps, longer than the largest step that the
benches allow (20 ps). The logic sees its inputs up to 100 ps late, which is
well inside the shortest clk_div period (8.7 ns at ff, code 0) and moves no
count, because both window edges are delayed alike.
