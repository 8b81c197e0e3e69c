.subckt trim_array n0 n1 n2 n3 n4 n5 n6 c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 vss

* COARSE UNITS
* Each coarse unit is sixteen separate fine-size sub-units, two on every node and
* one more on nodes k and k+1, so that a coarse step loads the nodes as the fifteen
* fine units it replaces do. One large plate would lose perimeter capacitance and
* reverse the boundary step.
* coarse 0
Xc0_0a n0 c0 vss trim_unit
Xc0_0b n0 c0 vss trim_unit
Xc0_0c n0 c0 vss trim_unit
Xc0_1a n1 c0 vss trim_unit
Xc0_1b n1 c0 vss trim_unit
Xc0_1c n1 c0 vss trim_unit
Xc0_2a n2 c0 vss trim_unit
Xc0_2b n2 c0 vss trim_unit
Xc0_3a n3 c0 vss trim_unit
Xc0_3b n3 c0 vss trim_unit
Xc0_4a n4 c0 vss trim_unit
Xc0_4b n4 c0 vss trim_unit
Xc0_5a n5 c0 vss trim_unit
Xc0_5b n5 c0 vss trim_unit
Xc0_6a n6 c0 vss trim_unit
Xc0_6b n6 c0 vss trim_unit
* coarse 1
Xc1_0a n0 c1 vss trim_unit
Xc1_0b n0 c1 vss trim_unit
Xc1_1a n1 c1 vss trim_unit
Xc1_1b n1 c1 vss trim_unit
Xc1_1c n1 c1 vss trim_unit
Xc1_2a n2 c1 vss trim_unit
Xc1_2b n2 c1 vss trim_unit
Xc1_2c n2 c1 vss trim_unit
Xc1_3a n3 c1 vss trim_unit
Xc1_3b n3 c1 vss trim_unit
Xc1_4a n4 c1 vss trim_unit
Xc1_4b n4 c1 vss trim_unit
Xc1_5a n5 c1 vss trim_unit
Xc1_5b n5 c1 vss trim_unit
Xc1_6a n6 c1 vss trim_unit
Xc1_6b n6 c1 vss trim_unit
* coarse 2
Xc2_0a n0 c2 vss trim_unit
Xc2_0b n0 c2 vss trim_unit
Xc2_1a n1 c2 vss trim_unit
Xc2_1b n1 c2 vss trim_unit
Xc2_2a n2 c2 vss trim_unit
Xc2_2b n2 c2 vss trim_unit
Xc2_2c n2 c2 vss trim_unit
Xc2_3a n3 c2 vss trim_unit
Xc2_3b n3 c2 vss trim_unit
Xc2_3c n3 c2 vss trim_unit
Xc2_4a n4 c2 vss trim_unit
Xc2_4b n4 c2 vss trim_unit
Xc2_5a n5 c2 vss trim_unit
Xc2_5b n5 c2 vss trim_unit
Xc2_6a n6 c2 vss trim_unit
Xc2_6b n6 c2 vss trim_unit
* coarse 3
Xc3_0a n0 c3 vss trim_unit
Xc3_0b n0 c3 vss trim_unit
Xc3_1a n1 c3 vss trim_unit
Xc3_1b n1 c3 vss trim_unit
Xc3_2a n2 c3 vss trim_unit
Xc3_2b n2 c3 vss trim_unit
Xc3_3a n3 c3 vss trim_unit
Xc3_3b n3 c3 vss trim_unit
Xc3_3c n3 c3 vss trim_unit
Xc3_4a n4 c3 vss trim_unit
Xc3_4b n4 c3 vss trim_unit
Xc3_4c n4 c3 vss trim_unit
Xc3_5a n5 c3 vss trim_unit
Xc3_5b n5 c3 vss trim_unit
Xc3_6a n6 c3 vss trim_unit
Xc3_6b n6 c3 vss trim_unit
* coarse 4
Xc4_0a n0 c4 vss trim_unit
Xc4_0b n0 c4 vss trim_unit
Xc4_1a n1 c4 vss trim_unit
Xc4_1b n1 c4 vss trim_unit
Xc4_2a n2 c4 vss trim_unit
Xc4_2b n2 c4 vss trim_unit
Xc4_3a n3 c4 vss trim_unit
Xc4_3b n3 c4 vss trim_unit
Xc4_4a n4 c4 vss trim_unit
Xc4_4b n4 c4 vss trim_unit
Xc4_4c n4 c4 vss trim_unit
Xc4_5a n5 c4 vss trim_unit
Xc4_5b n5 c4 vss trim_unit
Xc4_5c n5 c4 vss trim_unit
Xc4_6a n6 c4 vss trim_unit
Xc4_6b n6 c4 vss trim_unit
* coarse 5
Xc5_0a n0 c5 vss trim_unit
Xc5_0b n0 c5 vss trim_unit
Xc5_1a n1 c5 vss trim_unit
Xc5_1b n1 c5 vss trim_unit
Xc5_2a n2 c5 vss trim_unit
Xc5_2b n2 c5 vss trim_unit
Xc5_3a n3 c5 vss trim_unit
Xc5_3b n3 c5 vss trim_unit
Xc5_4a n4 c5 vss trim_unit
Xc5_4b n4 c5 vss trim_unit
Xc5_5a n5 c5 vss trim_unit
Xc5_5b n5 c5 vss trim_unit
Xc5_5c n5 c5 vss trim_unit
Xc5_6a n6 c5 vss trim_unit
Xc5_6b n6 c5 vss trim_unit
Xc5_6c n6 c5 vss trim_unit
* coarse 6
Xc6_0a n0 c6 vss trim_unit
Xc6_0b n0 c6 vss trim_unit
Xc6_0c n0 c6 vss trim_unit
Xc6_1a n1 c6 vss trim_unit
Xc6_1b n1 c6 vss trim_unit
Xc6_2a n2 c6 vss trim_unit
Xc6_2b n2 c6 vss trim_unit
Xc6_3a n3 c6 vss trim_unit
Xc6_3b n3 c6 vss trim_unit
Xc6_4a n4 c6 vss trim_unit
Xc6_4b n4 c6 vss trim_unit
Xc6_5a n5 c6 vss trim_unit
Xc6_5b n5 c6 vss trim_unit
Xc6_6a n6 c6 vss trim_unit
Xc6_6b n6 c6 vss trim_unit
Xc6_6c n6 c6 vss trim_unit

* FINE UNITS
* dealt round the nodes in thermometer order
Xf0 n0 f0 vss trim_unit
Xf1 n1 f1 vss trim_unit
Xf2 n2 f2 vss trim_unit
Xf3 n3 f3 vss trim_unit
Xf4 n4 f4 vss trim_unit
Xf5 n5 f5 vss trim_unit
Xf6 n6 f6 vss trim_unit
Xf7 n0 f7 vss trim_unit
Xf8 n1 f8 vss trim_unit
Xf9 n2 f9 vss trim_unit
Xf10 n3 f10 vss trim_unit
Xf11 n4 f11 vss trim_unit
Xf12 n5 f12 vss trim_unit
Xf13 n6 f13 vss trim_unit
Xf14 n0 f14 vss trim_unit

.ends trim_array

* SUB-UNIT
* MIM top plate on the ring node, bottom plate switched to ground. With the switch
* off the bottom plate floats and the node sees the MIM in series with the switch
* junction, about 0.3 fF, so the effective step is near 1.8 fF.
.subckt trim_unit node line vss
XC node bottom cap_cmim w=1.14u l=1.145u                    $ smallest legal plate (MIM.a, MIM.f), 2.1 fF
XMS bottom line vss vss sg13_lv_nmos w=0.3u l=0.13u         $ 2.5 kOhm on, 5 ps with the plate; least junction
.ends trim_unit
