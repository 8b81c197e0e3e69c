.subckt supply_switch vdd off vdd_switched vss

XHEADER vdd_switched off vdd vdd sg13_lv_pmos w=86u l=0.3u ng=20 $ 40 Ohm at ff -40 C, 6 mV at 150 uA; 0.16 uA off at ff 125 C, where l=0.13u leaks six times more
XCLAMP vdd_switched off vss vss sg13_lv_nmos w=0.3u l=2u $ holds an idle vdd_switched within 5 mV; narrow, as ring A's, always off, leaks by its drain width (13 nA at ff 125 C)

.ends supply_switch
