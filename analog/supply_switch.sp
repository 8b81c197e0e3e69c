.subckt supply_switch vdd off vdd_switched vss

XHEADER vdd_switched off vdd vdd sg13_lv_pmos w=86u l=0.3u ng=20 $ 40 Ohm at ff -40 C, 6 mV at 150 uA; 0.16 uA off at ff 125 C, where l=0.13u leaks six times more
XCLAMP vdd_switched off vss vss sg13_lv_nmos w=1u l=0.5u $ holds the idle node against the header's leakage; long so that ring A's clamp, always off, leaks little

.ends supply_switch
