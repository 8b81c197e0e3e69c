Model fitted on a cross missed at ss
====================================

The first model bench fitted an alpha-power law with a mobility term,
period = (V / 1.2) (T / 300.15 K)^m (1.2 - Vt)^alpha / (V - Vt(T))^alpha times
the two code periods, six numbers in all. It was fitted at codes 0 and 127 on
a cross through the typical point: 1.08 and 1.32 V at 27 C, -40 and 125 C at
1.2 V, and 1.2 V at 27 C. At tt it met both rows (0.59% at the corner's own
point, 0.11% at 1.14 V and 85 C), but at ss (``signoff sim
signoff/ring_monitor.toml model --corner ss``) it gave 115.8 MHz at code 64,
1.08 V and 125 C, against 107.5 MHz on the transistors, an error of 7.6%. The
interior point was 3.0% off.

Cause
-----

A cross holds no point where supply and temperature both move, so their
interaction in the law follows from the threshold slope alone. Three
temperatures at one supply barely separate that slope from the mobility
exponent, and the fit traded one for the other (a slope of -2.7 mV/K with an
exponent of 2.5 at ss). Scratch runs of the bench's own decks over the whole
3 x 3 grid of 1.08, 1.2 and 1.32 V by -40, 27 and 125 C, at ss and ff, then
showed two things.

- Fits of the same form on the cross swing by several percent at the four
  ends of the range, depending on where the solver starts.
- Fitted on all nine points, the form still leaves 1.5% of residual, because
  the supply sensitivity of the ring falls with temperature faster than a
  linear threshold allows (d ln f / d ln V is 1.82 at -40 C and 1.56 at 125 C
  at ss). With the drive exponent made linear in temperature instead, the
  fitted mobility exponent came out within 0.1 of zero at both corners.

Fix
---

The law now has a drive exponent and a threshold that are both linear in
temperature, and no mobility term, which is again six numbers. It is fitted
at the four ends of the range, 1.2 V at 27 C and 1.08 V at 27 C, so twelve
periods fix six numbers. On the scratch grid data, code 64 then lies within
1.02% (ss) and 0.89% (ff) of the transistors at all nine points and at
1.14 V and 85 C, and at most 0.7% at the corners' own points.
