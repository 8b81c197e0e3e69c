Floating plates at a cold start of ring B
=========================================

A transistor run of the pair at tt, code 64 (``pair``, decks of commit
1cbee1f) gave a ratio fA/fB of 0.99929 (-0.071%) when ring B started from
its clamped supply (``ratio_cold``), against 1 within 0.05%. Scratch runs of
the pair at codes 0 and 127, not committed, gave -0.214% and 0. The ratio
from the same disabled state was 1.0000002 (``doc/ageing.rst``, Results).

Cause
-----

The bottom plate of a trim unit that is off floats behind its switch. Ring A
is disabled with its supply on, so its plates under the nodes that rest high
leak down to 0 V. Ring B's plates start at 0 V with its nodes at 0 V. The two
rings therefore carry different charge on their off units' plates and load
their nodes differently, until leakage settles the plates, which takes far
longer than a read. The error follows the number of off units. It is
largest at code 0 and zero at code 127, where every unit is on. Waiting with
ring B powered and disabled did not help.

Fix
---

In the ratio mode the logic preconditions the array before it starts the
rings (``doc/logic.rst``, Trim precondition). Ring B is powered as en
rises, both rings stay disabled, and every trim line is driven high, so every
unit is on and every bottom plate is grounded through its switch. The code
is then driven, and one ref_clk cycle later ring_en and ref_en rise
together. The plates of the units that switch off now start from the same
charge in both rings.

A scratch run of the pair bench at tt on commit 586eb24, with the trim lines
of ``pair`` all high from ring B's switch turning on for 10 ns, then the
code, then both enables together, gave a ratio of 1.0000000, with the two
rings' frequencies equal to 11 digits. Without the high lines, but with the
same 15 ns between ring B's switch and the enables, it gave 0.99929 again.
The pair benches drive the same sequence since commit 9efcdf9
(``benches/common/pair_sources.inc``, ``benches/common/trim_lines_ratio.inc``).
``pair`` on those decks, ring B from its clamped supply, gave 0.9999993
at tt and 1.000001 at ff. The logic bench checks the sequence
on the RTL (``precondition``, ``doc/logic.rst``), and ``ratio`` runs it on
the transistors with the logic in the loop.
