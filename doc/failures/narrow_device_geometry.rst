Narrow devices off the shared device procedure's grid
=====================================================

The ``device`` procedure of ``layout/primitives.tcl`` returned the positions
of a device's S/D contacts and gate contact for widths of 0.3 um and more,
the only widths of the ring core. The divider has NMOS of 0.15 and 0.2 um.
Each size was drawn alone and its GDS read back before the divider was drawn
(scratch, not kept), and the narrow devices differed from what the procedure
returned:

- the gate and the drain contact sat 0.03 um further right;
- the gate contact sat 0.075 um (0.15 um device) or 0.05 um (0.2 um device)
  further from the channel;
- an NMOS with its gate contact on top started its diffusion 0.075 or
  0.05 um below the corner it was placed by, and every other narrow device
  started its channel that much above it.

A divider drawn on the old positions would have put its gate vias and drain
links partly off their contacts.

Cause
-----

Magic's generator draws a device narrower than a contact (0.3 um of
diffusion) as a dogbone. The contacts keep 0.3 um of diffusion, centred on the
channel, and the generator moves them out to keep their spacing to the gate.

Fix
---

``device`` places a narrow device by the dogbone's lower-left corner, like
any other device by its diffusion's corner, and returns the moved gate, drain
contact and gate contact. Nothing changes at 0.3 um and more. The ring core
rebuilt with the new procedure is identical in every layer to the core built
before it (a KLayout XOR of the two GDS, scratch), and
``signoff run signoff/ring_core.toml -j 2 --only drc,lvs`` still passes.
