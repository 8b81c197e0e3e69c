Supply bar between two grid stripes
===================================

The first outline of the two analog macros, 163.4 x 76.865 um, with one
track above the trim lines for ring B's off line, passed DRC, LVS and the
LEF check, and ``make macro-pdn`` found two TopVia2 cuts on every supply
bar. Moved 13.1 um higher in the same session, ring A's vss bar got no cut:
pdngen printed ``PDN-0110`` No via inserted between TopMetal1 and TopMetal2,
and ``check_power_grid`` still reported every shape connected.

Cause
-----

The kit's TopMetal2 stripes of each net repeat every 75.6 um. A cut needs
its stripe's center at least 0.8 um inside the macro's edge, so a macro of
76.865 um offers 75.27 um of usable height, less than one pitch. In 0.34 um
of every 75.6 um of placement height, one macro's bar of one net falls
between two stripes. A sweep of 379 placements in steps of 0.2 um over one
pitch, on the layout of commit b89eb66, found 6 that left a pin without a
cut.

Fix
---

The macros gained a second track above the trim lines, 0.6 um of height,
and ring B's off line moved onto it. The usable height is now 75.87 um, more
than one pitch, and ``make macro-pdn-sweep`` at commit 94244e3 found a cut
on every pin at all 379 placements. The off line is also a track clear of
f14, whose capacitance in ring B fell from 28.3 to 20.4 fF at tt against
ring A's 18.2 fF (``doc/layout.rst``, Liberty views).
