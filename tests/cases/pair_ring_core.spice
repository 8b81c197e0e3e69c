* ring_core in the form of an extracted netlist: renumbered devices, one
* ring PMOS written with drain and source swapped, a dummy and the enable PMOS
.subckt supply_filter vdd vdd_ring vss
R0 vdd vdd_ring 50
.ends supply_filter

.subckt ring_core en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 tap vdd vdd_ring vss
X49 vdd_ring en n0 vdd_ring sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X65 n1 n0 vdd_ring vdd_ring sg13_lv_pmos ad=0.578p pd=4.08u as=0.578p ps=4.08u w=1.7u l=0.28u pre_layout=0
X80 vdd_ring n6 n0 vdd_ring sg13_lv_pmos ad=0.578p pd=4.08u as=0.578p ps=4.08u w=1.7u l=0.28u pre_layout=0
X81 n0 n6 stack vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.83u l=0.56u pre_layout=0
X165 n3 n2 vdd_ring vdd_ring sg13_lv_pmos
+ ad=0.578p pd=4.08u as=0.578p ps=4.08u w=1.7u l=0.28u pre_layout=0
X200 vdd_ring vdd_ring vdd_ring vdd_ring sg13_lv_pmos ad=0.578p pd=4.08u as=56.07p ps=0.22m w=1.7u l=0.28u pre_layout=0
X241 n2 n1 vdd_ring vdd_ring sg13_lv_pmos ad=0.578p pd=4.08u as=0.578p ps=4.08u w=1.7u l=0.28u pre_layout=0
X258 n4 n3 vdd_ring vdd_ring sg13_lv_pmos ad=0.578p pd=4.08u as=0.578p ps=4.08u w=1.7u l=0.28u pre_layout=0
X300 xtap_m1 n1 vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.2u pre_layout=0
X341 n5 n4 vdd_ring vdd_ring sg13_lv_pmos ad=0.578p pd=4.08u as=0.578p ps=4.08u w=1.7u l=0.28u pre_layout=0
X362 n6 n5 vdd_ring vdd_ring sg13_lv_pmos ad=0.578p pd=4.08u as=0.578p ps=4.08u w=1.7u l=0.28u pre_layout=0
C0 n0 vss 1f
.ends ring_core
