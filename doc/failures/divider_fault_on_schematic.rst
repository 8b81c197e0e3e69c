Divider fault planted in the schematic only
===========================================

Once the divider was drawn, the first clean-clone ``.ci/run`` with all five
configurations ended with SIGNOFF FAIL on ``ring_monitor``: its fault check
reported that ``tests/faults/divider_output_stage.patch`` turned no item of
``divide_ratio_code0`` from pass to fail. Every other check of the five
configurations passed.

Cause
-----

The patch rewired the divider's output buffer in ``analog/divider.sp``
alone. With the divider's layout key set, every bench simulates the
extracted layout, which the patch did not touch, so the divider still divided
by four. The schematic only serves the LVS match now.

Fix
---

The patch plants the same slip in both views: the output buffer's input is
taken from qa in the schematic and, in ``layout/divider.tcl``, by a Metal3
run from the buffer's gate to stage A's output over stage B, with stage B's
output no longer reaching the buffer. LVS matches the two, as it would for a
slip drawn into both, and the fault entry gains ``build = "make layout"``. In
a copy of the project with the patch applied, ``signoff extract
signoff/divider.toml divider`` matched, and ``signoff sim
signoff/ring_monitor.toml span --corner tt -j 1`` gave a divide ratio of
2.000035 at code 0 and 2.000001 at code 127, both outside 3.98 to 4.02.
