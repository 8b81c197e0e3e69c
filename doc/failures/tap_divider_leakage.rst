Tap buffer and divider leakage
==============================

The first tap buffer and divider used 0.13 um channels throughout. A
stand-alone bench of the two blocks with en low and the ring stopped (ff,
1.32 V, 125 C, not kept in the project) drew 171 nA, 92 nA in the tap buffer
and 78 nA in the divider. That fits the 1 uA limit of the whole analog part,
but leaves little room for the ring and the 127 trim switches.

Cause
-----

Most of it was subthreshold current in PMOS devices that are off while the
ring rests. At 125 C a 0.13 um PMOS leaks about 15 nA a micron against 4 nA
at 0.2 um, while the NMOS leaks less at minimum length.

Fix
---

Every PMOS in the tap buffer, and the divider PMOS that are off while it is
disabled, use l = 0.2 um, and the divider widths were cut. The same bench then
gave 64 nA, and the divider still divides by exactly four up to 900 MHz at ss.
``disabled`` at ff and 125 C holds the whole analog part to its 1 uA limit.
