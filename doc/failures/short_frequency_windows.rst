Shorter frequency windows moved printed figures
===============================================

To cut CI time, a trial measured the ring over fewer periods: tap rises 6 to
14 instead of 6 to 18 in ``span``, ``core`` and ``macro``, and rises 4 to 8
instead of 4 to 10 in ``trim_steps``. The figures were read from the tap
waveforms of scratch copies of the decks at commit c1c3e16 (the same decks
with ``wrdata`` added), so that one run gave every window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Recorded window
     - Shorter window
   * - ``core.f_code0_mhz`` (1.2 V, 27 C)
     - ss
     - 232.956 MHz (rises 6 to 18)
     - 232.949 MHz (rises 6 to 14)
   * - ``trim_steps.max_step_pct``
     - tt
     - 0.84646% (rises 4 to 10)
     - 0.84599% (rises 4 to 8)

Printed to four digits, the first moves from 233.0 to 232.9 and the second
from 0.8465 to 0.8460.

Cause
-----

At code 0 the ring's frequency still creeps up after enable, at every corner
looked at. On the drawn core at ss, 1.2 V and 27 C, it runs at 232.941 MHz
over rises 5 to 9 and at 232.959 MHz over rises 9 to 17. In ``span`` at ss's
own 1.08 V and 125 C it is 161.267 MHz over rises 4 to 8 and 161.300 MHz over
9 to 17. A window that ends earlier reads lower, by about 1e-4, which is the
size of the last printed digit. At code 127 at tt the same windows agree to
1e-6. Code 0 leaves every trim unit off, with its bottom plate floating behind
its switch, and code 127 none, which points at those plates, though the node that
settles was not isolated.

Fix
---

The windows behind absolute frequencies, steps and sigma stay as they were,
and those runs were shortened only after their last measured edge. A window
was shortened where its figure does not follow the creep: ``divider_alone``
divides two windows over the same ring edges, and ``supply_sweep`` counts
steps of several percent.
