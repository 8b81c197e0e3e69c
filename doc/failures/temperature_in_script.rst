Temperature set inside a control script was ignored
===================================================

The first ``pair_drift`` deck visited its supply and temperature points
through a control script that ran ``alterparam vdd``, ``reset`` and
``option temp``, then the transient. Its nominal run at tt printed the
temperature that each transient saw (``v(temperature)`` from a B source on
``temper``), and the point meant for 1.08 V and -40 C ran at 1.08 V and 27 C.
It read a ratio of exactly 1 there, as a nominal pair does at any point, so
the ratio alone would not have shown the fault.

Cause
-----

ngspice ignores ``option temp`` when it is given in a script that a deck's
control block calls, and the next transient runs at the temperature of the
deck's ``.temp`` line, which ``reset`` restores. The same command in the
control block itself takes effect. This was reproduced on a two-resistor
deck outside the project.

Fix
---

``benches/pair_drift.sp`` sets each point's supply and temperature in its
own control block, after the reset, and calls ``benches/common/ratio`` only
for the transient and the measurement. Every point prints the supply and
temperature that its transient saw (``supply_NAME``, ``temperature_NAME``).
