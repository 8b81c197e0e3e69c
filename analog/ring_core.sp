.subckt ring_core en c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 tap vdd vdd_ring vss

Xring en n0 n1 n2 n3 n4 n5 n6 vdd_ring vss ring
Xtrim n0 n1 n2 n3 n4 n5 n6 c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 vss trim_array
Xtap n0 n1 n2 n3 n4 n5 n6 tap vdd vss tap_buffer

.ends ring_core
