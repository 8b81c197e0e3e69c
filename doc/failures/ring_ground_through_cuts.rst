Ring ground through single cuts
===============================

The first draw of the macro tied its ground band only to the core's lower
ground rail, the tap buffer's, through a Metal1 riser under the core. DRC and
the LVS match passed, and the macro bench gave the same code 0 frequency as
the core alone, because the extraction is capacitance only.

Cause
-----

The ring's NMOS sit on their own ground rail. Inside the core that rail meets
the lower rail only through the Metal3 columns at the core's two ends, each
joined to each rail by one Via1 and one Via2 cut. At 20 ohm a cut that is
80 ohm a column and 40 ohm for the two in parallel, so the ring's 150 uA at
ff would have dropped about 6 mV in the ground path, far over the macro's
1 mV budget and invisible to every bench. The strap calculation in
``doc/layout.rst`` found it.

Fix
---

The ring's ground rail has its own Metal1 strap from the core's right end to
the filter's vss strap, which rises to the ground band at 11.4 um width. The
path from the ring's rail to the band is now 0.70 ohm, 0.11 mV at 150 uA
(``doc/layout.rst``, Straps). The VDD_RING strap was widened in the same
pass from the core's 0.6 um rail to the filter's 5 um pin wherever the gap
allows, from 1.35 to 0.26 ohm.
