Random start role lost with an unread register
==============================================

The first version of the random start list resolved its three roles on the
design after a plain opt_clean. A scratch copy with the window end compared
against the synchronised win_long instead of the latched length stopped the
logic bench with "registers not in the merged netlist:
dut.generator.long_window" instead of counting the slip's failures.

Cause
-----

With the compare changed, nothing reads ``long_window``, and opt_clean
removed the register together with the net that carries its role. A
stopped bench counts as a failed run, but not as a caught slip.

Fix
---

``logic.py`` sets Yosys's keep attribute on every flop before opt_clean. The
same scratch copy then printed ``failures = 7``, all in
``win_long_switch``, as the bench did before the list was generated. Keeping
every cell instead did not work, because the cells that join a port to its
net then survive as well and the role nets no longer share a bit with their
registers.
