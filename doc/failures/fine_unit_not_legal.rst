Fine unit under the minimum MIM area
====================================

The first cut drew its fine unit as a 1.14 um square cap_cmim. That plate is
1.2996 um2, under the 1.30 um2 minimum area of the kit's MIM rules (MIM.f),
although each side meets the 1.14 um minimum width (MIM.a). The schematic
simulated it without complaint, because the device model has no area check.

A second trap sat behind it. Magic's cap_cmim generator has a 2.00 um minimum
side and draws a 2 um plate for anything smaller, with only a message on
stderr. Drawn that way, every sub-unit would carry about 6.3 fF instead of
2.1 fF, and the trim step would triple.

Cause
-----

The unit was sized from the width rule alone, and the area rule was not read.

Fix
---

The unit is 1.14 x 1.145 um (1.305 um2) in ``analog/trim_array.sp`` and in the
layout. ``layout/ring_core.tcl`` paints the MIM's layers itself (Metal5 plate,
MIM and its TopVia1 field over one rectangle, TopMetal1 strap above) instead
of calling the generator. Magic extracts the painted unit as
``cap_cmim w=1.14u l=1.145u``, and the ring core passes the kit's KLayout DRC
and the LVS match (``signoff run signoff/ring_core.toml``).
