Metal2 notch at the VDD branch
==============================

The VDD branch that feeds the core's tap-buffer rail was first drawn with
four Via1 cuts at each end, in two rows 0.6 um apart, and a Metal2 strap that
ended at the first row's pad. ``signoff run
signoff/ring_monitor_analog.toml --only drc,lvs,lef`` then failed the kit's
DRC with two M2.b errors (Metal2 space or notch under 0.21 um) between the
strap's end and the second row's pads.

Cause
-----

The via stack pads are 0.5 um long on Metal2, so a second row 0.6 um above
the first leaves a 0.1 um slot between the strap's end and the pads above.

Fix
---

The strap runs 0.85 um past the first row, over both rows' pads, so the
Metal2 is one piece. The same run then passed DRC, LVS and the LEF check.
