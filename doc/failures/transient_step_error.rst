Frequency error from the transient step
=======================================

The first benches ran ``tran 5p`` and took about a minute for each code of
``trim_steps``, so the step was raised. The ring and trim array alone at tt and
code 0 then gave these frequencies against the maximum step (scratch runs, 80 ns
each):

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Frequency
     - Time
   * - 5 ps
     - 298.25 MHz
     - 30 s
   * - 10 ps
     - 298.15 MHz
     - 17 s
   * - 20 ps
     - 297.76 MHz
     - 9 s
   * - 50 ps
     - 296.56 MHz
     - 8 s
   * - 50 ps, trtol=1
     - 297.88 MHz
     - 16 s

Cause
-----

ngspice takes the print step as the largest time step. Above 10 ps the
truncation error grows to 0.2% to 0.6%, which is as large as one trim step
near code 127 (0.45%).

Fix
---

Benches that measure frequency run ``tran 10p``, within 0.03% of the 5 ps
result at half its time. Start-up, disabled and counting runs, whose figures
do not rest on the absolute frequency, use 20 ps or 50 ps.

``matching``, ``supply_sweep`` and ``filter`` judge a ratio, a count of falls
and a drop rather than the absolute frequency, and later moved to 20 ps. The
note on the benches lists the step of every bench.
