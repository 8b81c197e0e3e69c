Coarse boundaries reversed on the extracted core
================================================

The first drawn array put coarse line k in row k (rows 0 to 6), the extra
coarse sub-units in row 7 and the fine units in rows 8 and 9, with 0.26 um
between the plates of neighbouring rows. ``trim_steps`` on the extracted core
at tt (``signoff sim signoff/ring_monitor.toml trim_steps --corner tt``) gave
a largest step of 1.24% and six reversals: every coarse boundary from 31 to 32
onwards raised the frequency, by up to 1.5%.

Cause
-----

Two layout effects that the schematic does not have.

- The edge dummies' plates sit on the node. The fine units next to the top
  dummies and coarse line 0 next to the bottom ones gained about 0.4 fF of
  bottom-plate-to-node coupling, which is in parallel with the MIM, so each
  was worth about 20% more than an interior sub-unit.
- An off sub-unit's floating bottom plate couples to its neighbours' plates.
  A neighbour that is on holds its plate at ground and adds to the off
  sub-unit's load. Coarse line k turns on beside line k-1, which is already
  on, so it adds less than its own capacitance.

Scratch runs of the extracted netlist (outside the project) separated them.
With all plate-to-plate coupling removed, the step from 31 to 32 still rose by
1.1%. With 1.5 um between rows it rose by 0.1%; turning one coarse line on
beside line 0 added 6.5% less period than turning it on alone.

Fix
---

Rows now sit 1 um apart, which cuts the plate-to-plate coupling to a quarter.
The rows are reordered: the extra coarse sub-units take row 0, the fine units
row 1, and coarse lines 0 to 6 rows 2 to 8. The fine row then sits beside
line 0, which is on whenever the fine units turn off at a coarse boundary, so
the neighbour effect on the coarse line turning on is matched by the same
effect on the fine units turning off. No line gathers beside an edge dummy.
The same scratch runs then gave boundary steps of 0.56% to 0.70% with no
reversal, against fine steps of 0.3% to 1.0%.
