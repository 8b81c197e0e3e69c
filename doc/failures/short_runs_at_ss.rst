Runs too short at ss
====================

The first whole sign-off run left ``filter`` and ``supply_sweep`` unmeasured
at ss, because the tenth rising tap edge that closes the frequency window
came after the end of the transient. At 1.08 V and 125 C the ring runs near
80 MHz at code 127 and near 100 MHz at code 64, and ten periods with the
start take 110 to 135 ns, against runs of 90 and 80 ns.

Fix
---

The code 127 run of ``filter`` lasts 160 ns and each step of
``supply_sweep`` 140 ns. The slow ends of ``span`` (260 ns) and of the
bisection in ``trimmed`` (120 ns) were lengthened for the same reason,
though they had still finished in time. ``make filter CORNER=ss`` and
``make supply_sweep CORNER=ss`` then measured 2.1 mV and no falling step.

Those fixed lengths still left only 11% to spare at code 127 at ss, and the
drawn core will be slower. Every frequency run now stops at its last measured
edge instead (``benches/common/run_to_rise``), so no run length depends on the
corner, and a figure whose edge is missing is not printed at all.
