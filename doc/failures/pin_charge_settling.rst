Pin charge read over a fixed window
===================================

The first two versions of ``benches/liberty/pin_charge.py`` read each
input's charge over a fixed window after its ramp (commits aa4a858 and
12fa543). Both failed their own settling check on en,
so no view could be written.

Cause
-----

After en has reached its level, the macro keeps moving charge into it
through gate overlap as the ring starts or stops. At ff the divider's clock
gate fires 0.6 ns after en rises and moves about 3% of the edge's charge.
Over a fixed window, that charge was counted as load and the pin never
looked settled.

Fix
---

The charge is read from the start of the ramp until the pin first comes
within 1% of its level, so the later coupling is left out. The window is now
only a limit, and a pin that has not settled by then still fails the run
(``doc/layout.rst``, Liberty views).
