Model off at the reference once it followed the array
=====================================================

The first model bench with the array's load table fitted base_period and
span_period freely with the drive law, as the straight-line model had done.
On the uncommitted tree on top of commit c1c3e16, ``signoff sim
signoff/ring_monitor.toml model --corner tt`` gave 184.44 MHz at code 64
against 185.61 MHz on the transistors (error_pct 0.63%, against 0.05% with
the straight line), and 268.19 MHz at code 0 against 269.75 MHz. The rows
were still met, but the model missed the linearity aim of 0.3% at every code
at 1.2 V and 27 C.

Cause
-----

The drive law cannot meet all six points at once. Its fit left 0.58% at the
reference periods and up to 0.52% elsewhere. The straight load line had run
about 0.6% slow at code 64 against the drawn array, which happened to cancel
the offset at the one code the row judges.

A fit of the four drive numbers alone, with the reference periods held at
their measured values, was tried on the same runs' fitting periods. At tt it
settled at a threshold of 0.97 V with alpha 0.37 and a threshold slope of
-1.6 mV/K, which leaves 3 mV of overdrive at 1.08 V and -40 C, so it was
dropped.

Fix
---

The law is still fitted with free reference periods, which keeps the drive
numbers of the earlier fit, and the model then takes the measured periods at
1.2 V and 27 C as base_period and span_period. The law passes through both
reference periods, and its worst error at the twelve fitting periods grows
from 0.58% to 1.11% at tt and from 0.48% to 0.93% at ff. error_pct came to
0.08% at tt and 0.49% at ff (``doc/model.rst``).
