Planted fault that no longer applied
====================================

The whole ``.ci/run`` in a fresh clone of commit 9954ac5 met all 42 rows of
``signoff/ring_monitor.toml`` but ended with SIGNOFF FAIL: the planted fault
``tests/faults/coarse_line_tied_off.patch`` did not apply ("1 out of 1 hunk
FAILED"), so its row was never rerun.

Cause
-----

Commit 89962d7 put ring A's supply switch ahead of the filter in
``analog/ring_monitor_analog.sp``. The patch's context still held the
filter on vdd, and no whole run of the faults was made between that commit
and 9954ac5.

Fix
---

The patch's context was rewritten on the current file; its change, the
core's fourth coarse line tied to vss, is the same. Every patch under
``tests/faults/`` was checked to apply with ``patch -p1 --dry-run``. The
next whole ``.ci/run`` reruns the fault against ``model_interior``.
