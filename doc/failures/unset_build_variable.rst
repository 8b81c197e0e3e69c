Layout build with PYTHON_EXE unset
==================================

Tried as a new user would, with PYTHON_EXE unset, ``make layout`` drew the
ring core and the divider and then stopped with "layout/extblock.py:
Permission denied".

Cause
-----

The recipe ran ``$(PYTHON_EXE) layout/extblock.py``. With the variable empty
the shell tried to execute the script itself, which is not executable, and
the message named neither the variable nor what it should hold. PDK_ROOT and
FLOW_HOME had the same hazard, as an empty path in Magic's rcfile, ngspice's
model path or the flow's make call.

Fix
---

Every recipe that needs PDK_ROOT, PYTHON_EXE or FLOW_HOME now begins with a
check that stops make with the variable's name and what it should hold.
``env -u PYTHON_EXE make -B build/layout/supply_filter.gds`` now stops before
Magic runs with "Makefile:66: \*\*\* PYTHON_EXE is not set. Set it to a Python
interpreter with the klayout module.  Stop."
