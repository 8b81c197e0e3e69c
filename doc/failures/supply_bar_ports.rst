Supply bars written as obstruction
==================================

The first draw of ring B's macro, with the TopMetal1 supply bars labelled
vdd and vss after every other port, passed DRC and LVS, but its LEF held
vdd and vss only as the old Metal1 edge pins. Both bars lay inside the
TopMetal1 obstruction, where the top's grid could not connect to them.
Magic's log printed "Exactly one label may be present under the cursor box"
for each bar.

Cause
-----

A port is made from the one label under the current box. A bar's box runs
the macro's whole height, and it already held the vdd_ring and vdd_switched
labels and the Metal1 supply pins, so ``port make`` refused it. The bars stayed
plain labels, and ``lef write -hide`` folded them into the obstruction.

Fix
---

The bars and their ports are drawn right after the leaves are placed, ahead
of every other label, and they are the only supply ports. The Metal1 edge
pins were dropped. The LEF then held each bar as its net's pin, and the
TopMetal1 obstruction was cut around both bars.
