Ring and trim array
===================

Ring
----

The ring has seven stages on VDD_RING. Stage 0 is a NAND2 of en and node 6,
and stages 1 to 6 are inverters. With en low the NAND holds n0 high, so the
ring rests with n0, n2, n4 and n6 high and the odd nodes low.

Every inverter uses a 0.75/0.56 um NMOS and a 1.7/0.28 um PMOS. The widths
come from the first cut, which used 0.65 and 0.33 um lengths with 7 fF of
estimated wiring a node. The drawn core loads each node far more, so the
lengths were cut until code 127 at ff sat 10% under its limit while start-up
at ss kept its margin (``doc/failures/drawn_load_slowed_code0.rst``). The
gate areas are 0.42 and 0.48 um2.
The NAND's signal NMOS is 10% wider than the inverter's to make up for the
enable NMOS below it, which is 2 um wide at minimum length and adds about
0.6 kOhm. The NAND's enable PMOS is small because it only holds n0 with en low.

The one-stage run (``make stage-delay``, ``benches/design/stage_delay.sp``,
tt) drives a stage with a copy of itself and loads it with the next stage and
a MIM plate of 2.3 or 24.6 fF:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - tpHL with 2.3 fF
     - 104 ps
   * - tpLH with 2.3 fF
     - 112 ps
   * - R_eq falling (slope)
     - 6.1 kOhm
   * - R_eq rising (slope)
     - 6.3 kOhm

The two edges are balanced within 8%. In the closed ring the slower edges
raise the effective resistance, so every femtofarad of wiring costs more
delay than this run suggests.

Trim array
----------

The fine unit is the smallest legal cap_cmim (1.14 x 1.145 um, 2.1 fF). Its
bottom plate goes to ground through a 0.3/0.13 um NMOS on its thermometer
line. With the switch off the plate floats and the node sees the MIM in
series with the switch's drain junction, so the step is near 1.8 fF.

Each coarse unit is sixteen separate sub-units. Coarse unit k puts two on
every node and one more on nodes k and k+1 (mod 7). The fine units go on node
j mod 7 in thermometer order. At a coarse boundary the fifteen fine units
that turn off and the coarse unit that turns on then differ by one unit on a
single node, so every boundary step is one unit. At full code each node
carries 18 or 19 sub-units.

Results
-------

From the whole ``.ci/run`` in a fresh clone of commit e149358, on the
extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Code 0 frequency, 1.2 V, 27 C
     - 269.7 MHz
     - 233.0 MHz
     - 311.1 MHz
   * - Code 127 frequency, 1.2 V, 27 C
     - 143.3 MHz
     - 117.8 MHz
     - 174.1 MHz
   * - Code nearest 200 MHz
     - 49
     - 20
     - 88
   * - Largest step (codes 0 to 16, coarse boundaries)
     - 0.85%
     - not run
     - not run
   * - Frequency sigma/mean at code 64
     - 0.36%
     - not run
     - not run

The trim ratio is 1.88 at tt, against 2.14 on the first cut's schematic
(302.8 and 141.2 MHz), because the drawn wiring loads every code alike. The
largest step is code 0 to 1. Trim step and matching at ss and ff at 1.2 V
and 27 C were run once outside CI (``doc/crossings.rst``): 0.93% and 0.77%,
0.37% and 0.35%.
