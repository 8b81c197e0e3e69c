Trim ratio too wide with a 1.4 um fine unit
===========================================

The first ring used a fine unit of 1.4 um square (3.2 fF) and inverters of
0.6/0.7 um (NMOS) and 1.4/0.36 um (PMOS). A transient of the ring and trim
array alone at tt, with the trim lines driven from ideal sources and 9 fF a
node standing in for wiring and the tap, gave 244 MHz at code 0 and 85.5 MHz
at code 127. That is a ratio of 2.85 against the 2.1 that the frequency plan
needs, a first step near 1.5% (limit 1.5%, stretch 1.0%), and a code 0 that
would fall under 210 MHz at ss.

Cause
-----

The ring's own slow edges raise the effective stage resistance well above the
value that the one-stage run gives with sharp input edges, so every femtofarad
costs more delay than budgeted. The node capacitance at code 0 came out near
29 fF instead of 40 fF, and the 3.2 fF unit was too large a share of it.

Fix
---

The fine unit is now the smallest legal plate, 1.14 um square (2.1 fF), and
the inverters grew to 0.75/0.65 um and 1.7/0.33 um, so that code 0 moves up to
near 300 MHz at tt. The same scratch transient then gave a ratio of 2.12, and
the sign-off run gives 302.8 and 141.2 MHz at tt (``span``, schematic).
