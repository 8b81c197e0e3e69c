Noise run without a value
=========================

The first ``filter_noise`` run gave no figure. ngspice stopped with "no such
plot named noise1", and ``meas`` refused the noise analysis.

Cause
-----

The deck runs two operating points before the ``.noise`` run, and the
spectrum plot then got another number (``noise2`` in that run). ngspice also
has no ``meas`` for noise plots.

Fix
---

The deck asks ``.noise`` for one frequency (``lin 1 1meg 1meg``), so that the
spectrum plot is current after the run and ``onoise_spectrum`` holds one
value, which is copied to the ``const`` plot. Vectors that are filled in
``const`` later are created there first, because ``let const.NAME`` does not
create a new one once another plot is current.
