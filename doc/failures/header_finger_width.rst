Header fingers drawn 4 um wide
==============================

The first draw of ``layout/supply_switch.tcl`` failed the LVS match in
``signoff extract signoff/supply_switch.toml supply_switch``. The layout held
11 PMOS groups against the schematic's one header, and the header's even
contact columns, which should carry vdd, were left as 10 nets of their own.
The extracted fingers were 4 um wide, not 4.3 um.

Cause
-----

The finger width was passed to the generator as ``$header_w /
$header_fingers`` with both set as integers, 86 and 20, and Tcl's ``expr``
divides integers to an integer. The generator drew 20 fingers of 4 um, whose
contact columns end 0.3 um lower than the script placed the vdd bus, so the
Metal1 stubs from the even columns to the bus met nothing.

Fix
---

The width is set as 86.0, so the division gives 4.3 um. The extracted switch
then matched the schematic, and ``signoff run signoff/supply_switch.toml``
passed DRC, LVS and ``switch_drop``.
