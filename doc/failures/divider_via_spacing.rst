Divider vias too close to device contacts
=========================================

The first draw of ``layout/divider.tcl`` failed Magic's own DRC (the script
prints it when ``LAYOUT_DRC`` is set) in three places:

- M1.b, 0.14 um between the Metal1 pad of every via on a gate contact (the
  clock gate's clk, the stages' clock and clear inputs) and the S/D contacts
  of the same device;
- M1.b at the enable inverter, where the via that takes enb down to its line
  over the NMOS row sat on the drain contact, diagonally 0.14 um from the
  en gate contact;
- M2.b, a 0.07 um notch between the clear input's via pad and the narrower
  stub that joins it to the enb line.

Cause
-----

A via pad is 0.3 um square, 0.14 um taller than the 0.16 um gate contact it
sits on. Centred on the contact, it reaches to 0.07 um from the device's
diffusion edge, where the S/D contacts begin, and the rows were laid out for
the bare contacts.

Fix
---

A via on a gate contact sits 0.04 um off the contact's centre, away from the
device. The enb via sits on the enable inverter's drain link instead of its
contact, and the stub to a clear input is as wide as the via pad. Magic's DRC
was then clean, and ``signoff run signoff/divider.toml -j 2 --only drc,lvs``
passed the kit's KLayout DRC and the LVS match.
