.subckt tap_buffer n0 n1 n2 n3 n4 n5 n6 tap vdd vss

* Every pmos here uses l=0.2u because one of the two pmos in each chain is off while
* the ring is stopped, and at the fast corner and 125 C the 0.2u pmos leaks a third
* of the 0.13u device for the same drive.

* FIRST STAGE, TAP ON N1
XP11 m1 n1 vdd vdd sg13_lv_pmos w=0.4u l=0.2u $ threshold at mid-rail, about 1.5 fF input with the nmos
XN11 m1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ small input load, narrowest contact width without a dogbone

* SECOND STAGE
XP21 tap m1 vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ restores the slow ring edge for the clock gate
XN21 tap m1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ restores the slow ring edge for the clock gate

* DUMMY FIRST STAGES
XP10 m0 n0 vdd vdd sg13_lv_pmos w=0.4u l=0.2u $ copy of XP11
XN10 m0 n0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ copy of XN11
XP12 m2 n2 vdd vdd sg13_lv_pmos w=0.4u l=0.2u $ copy of XP11
XN12 m2 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ copy of XN11
XP13 m3 n3 vdd vdd sg13_lv_pmos w=0.4u l=0.2u $ copy of XP11
XN13 m3 n3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ copy of XN11
XP14 m4 n4 vdd vdd sg13_lv_pmos w=0.4u l=0.2u $ copy of XP11
XN14 m4 n4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ copy of XN11
XP15 m5 n5 vdd vdd sg13_lv_pmos w=0.4u l=0.2u $ copy of XP11
XN15 m5 n5 vss vss sg13_lv_nmos w=0.3u l=0.13u $ copy of XN11
XP16 m6 n6 vdd vdd sg13_lv_pmos w=0.4u l=0.2u $ copy of XP11
XN16 m6 n6 vss vss sg13_lv_nmos w=0.3u l=0.13u $ copy of XN11

* DUMMY SECOND STAGES
* Outputs stay open. They give each dummy first stage the same load as m1, so the
* Miller charge seen by every ring node is alike.
XP20 d0 m0 vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ copy of XP21
XN20 d0 m0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ copy of XN21
XP22 d2 m2 vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ copy of XP21
XN22 d2 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ copy of XN21
XP23 d3 m3 vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ copy of XP21
XN23 d3 m3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ copy of XN21
XP24 d4 m4 vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ copy of XP21
XN24 d4 m4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ copy of XN21
XP25 d5 m5 vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ copy of XP21
XN25 d5 m5 vss vss sg13_lv_nmos w=0.3u l=0.13u $ copy of XN21
XP26 d6 m6 vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ copy of XP21
XN26 d6 m6 vss vss sg13_lv_nmos w=0.3u l=0.13u $ copy of XN21

.ends
