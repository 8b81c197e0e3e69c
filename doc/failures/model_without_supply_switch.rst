Model bench without the supply switch
=====================================

After ring A's supply switch was placed in ``ring_monitor_analog``, the
``model`` bench stopped in its first transistor deck (``signoff sim
signoff/ring_monitor.toml model --corner tt``) with "unknown subckt
supply_switch" and gave no figure.

Cause
-----

The model is a command bench, and signoff puts into its netlist only the
cells listed in its ``cell`` key. The plain decks get the new leaf from the
configuration's cells, but the model bench's list still named ring_core, the
divider, the supply filter and the divider's load.

Fix
---

``supply_switch`` is listed among the model bench's cells. The next run at tt
went through every deck (``doc/model.rst``, Results).
