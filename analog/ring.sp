.subckt ring en n0 n1 n2 n3 n4 n5 n6 vdd_ring vss

* ENABLE STAGE
* The signal devices carry the inverter's drive so that the NAND delay equals an
* inverter delay. The enable NMOS sits at the bottom of the stack, where it adds
* no load to n0, and is wide so that its share of the pull-down is small.
XMP0 n0 n6 vdd_ring vdd_ring sg13_lv_pmos w=1.7u l=0.28u   $ as the inverter PMOS
XMPE n0 en vdd_ring vdd_ring sg13_lv_pmos w=0.3u l=0.13u   $ holds n0 high with en low, least drain load
XMN0 n0 n6 stack vss sg13_lv_nmos w=0.83u l=0.56u          $ inverter NMOS plus 10% for the stack
XMNE stack en vss vss sg13_lv_nmos w=2.0u l=0.13u          $ about 0.6 kOhm on, small against the stage

* INVERTERS
* Lengths are set on the extracted core, where they balance the fast coverage
* limit against start-up at the slow corner (doc/ring.rst). Gate areas of 0.42
* and 0.48 um2 keep the frequency sigma near 0.4%.
XMP1 n1 n0 vdd_ring vdd_ring sg13_lv_pmos w=1.7u l=0.28u   $ drive for the drawn load
XMN1 n1 n0 vss vss sg13_lv_nmos w=0.75u l=0.56u            $ drive for the drawn load
XMP2 n2 n1 vdd_ring vdd_ring sg13_lv_pmos w=1.7u l=0.28u   $ drive for the drawn load
XMN2 n2 n1 vss vss sg13_lv_nmos w=0.75u l=0.56u            $ drive for the drawn load
XMP3 n3 n2 vdd_ring vdd_ring sg13_lv_pmos w=1.7u l=0.28u   $ drive for the drawn load
XMN3 n3 n2 vss vss sg13_lv_nmos w=0.75u l=0.56u            $ drive for the drawn load
XMP4 n4 n3 vdd_ring vdd_ring sg13_lv_pmos w=1.7u l=0.28u   $ drive for the drawn load
XMN4 n4 n3 vss vss sg13_lv_nmos w=0.75u l=0.56u            $ drive for the drawn load
XMP5 n5 n4 vdd_ring vdd_ring sg13_lv_pmos w=1.7u l=0.28u   $ drive for the drawn load
XMN5 n5 n4 vss vss sg13_lv_nmos w=0.75u l=0.56u            $ drive for the drawn load
XMP6 n6 n5 vdd_ring vdd_ring sg13_lv_pmos w=1.7u l=0.28u   $ drive for the drawn load
XMN6 n6 n5 vss vss sg13_lv_nmos w=0.75u l=0.56u            $ drive for the drawn load

.ends ring
