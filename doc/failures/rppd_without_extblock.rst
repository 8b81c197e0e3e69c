rppd without EXTBlock
=====================

The first GDS of the supply filter came out of Magic with the rppd's poly,
pSD, SalBlock and PolyRes, but no EXTBlock (111/0). ``signoff extract
signoff/supply_filter.toml supply_filter`` then failed LVS: the layout held
no rppd, and ports vdd and vdd_ring each lacked a resistor end. The kit's
KLayout DRC passed on the same GDS, because Rppd.d only measures the
enclosure of an EXTBlock that exists.

Cause
-----

Magic's GDS reader, which the LVS extraction uses, only makes a ``pres``
where PolyRes or poly meets EXTBlock, SalBlock and pSD. Magic's GDS writer
derives EXTBlock from the resistor types, but its IHP output carries none.

The route that Magic's output rules offer was tried too, a
``MASKHINTS_EXTBLOCK`` property on the cell. The GDS then held one EXTBlock
rectangle from the origin to about 45.6 um whatever coordinates were given,
in an empty test cell too, so it cannot place a rectangle on the resistor.

Fix
---

``layout/extblock.py`` (KLayout's Python) adds EXTBlock in every cell that
holds an rppd body, over the merged poly that touches it, grown by the
0.18 um of Rppd.d. It exits with an error when it finds no rppd, so a
renamed layer cannot pass silently. The Makefile's rule for
``build/layout/supply_filter.gds`` runs it before moving the GDS. LVS then
matches, and the kit's DRC passes (``signoff run signoff/supply_filter.toml
-j 2 --only drc,lvs``).
