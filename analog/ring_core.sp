.subckt ring_core en c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 tap vdd vdd_ring vss

Xring en n0 n1 n2 n3 n4 n5 n6 vdd_ring vss ring
Xtrim n0 n1 n2 n3 n4 n5 n6 c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 vss trim_array
Xtap n0 n1 n2 n3 n4 n5 n6 tap vdd vss tap_buffer

* ESTIMATED WIRING
* Dropped once the core is drawn and extracted.
Xwires n0 n1 n2 n3 n4 n5 n6 vss ring_core_wires

.ends ring_core

* Folded slice order keeps every node wire within two slices, near 25 um of
* lower metal at about 0.25 fF/um, with the thermometer lines crossing above.
.subckt ring_core_wires n0 n1 n2 n3 n4 n5 n6 vss
Cw0 n0 vss 7f
Cw1 n1 vss 7f
Cw2 n2 vss 7f
Cw3 n3 vss 7f
Cw4 n4 vss 7f
Cw5 n5 vss 7f
Cw6 n6 vss 7f
.ends ring_core_wires
