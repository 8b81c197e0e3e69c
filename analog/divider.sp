.subckt divider clk en clk_div vdd vss

* While en is low the clock gate holds ck1 low, and both stages sit with x and y
* precharged high and q cleared, all driven, so nothing toggles even with clk running.
* The pmos that are off in this state use l=0.2u to cut leakage at the fast corner
* and 125 C.

* ENABLE
XPE enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static, minimum drive is enough
XNE enb en vss vss sg13_lv_nmos w=0.15u l=0.13u $ static, minimum width

* CLOCK GATE
XPG1 ckb clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ pulls up against the two-nmos stack, on while disabled
XPG2 ckb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static input
XNG1 ckb clk gs vss sg13_lv_nmos w=0.4u l=0.13u $ two in series, the clock inverter restores the edge
XNG2 gs en vss vss sg13_lv_nmos w=0.4u l=0.13u $ two in series, the clock inverter restores the edge
XPC ck1 ckb vdd vdd sg13_lv_pmos w=0.8u l=0.2u $ drives the four clocked gates of stage A, off while disabled
XNC ck1 ckb vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives the four clocked gates of stage A

* STAGE A
XPA1 pa qa vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ two pmos in series against one nmos
XPA2 xa ck1 pa vdd sg13_lv_pmos w=0.4u l=0.13u $ two pmos in series against one nmos
XNA1 xa qa vss vss sg13_lv_nmos w=0.2u l=0.13u $ weaker than the ya discharge path
XPA3 ya ck1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ precharge within half a clock at the slow corner
XNA2 ya xa sa vss sg13_lv_nmos w=0.4u l=0.13u $ fast evaluate, two in series
XNA3 sa ck1 vss vss sg13_lv_nmos w=0.4u l=0.13u $ fast evaluate, two in series
XPA4 qa ya vdd vdd sg13_lv_pmos w=0.5u l=0.2u $ output rise into feedback and buffer, off while disabled
XNA4 qa ck1 ta vss sg13_lv_nmos w=0.3u l=0.13u $ output fall, two in series
XNA5 ta ya vss vss sg13_lv_nmos w=0.3u l=0.13u $ output fall, two in series
XNRA qa enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ clear only, minimum width

* STAGE A OUTPUT BUFFER
XPBA1 qan qa vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small load on the dynamic node
XNBA1 qan qa vss vss sg13_lv_nmos w=0.15u l=0.13u $ small load on the dynamic node
XPBA2 ck2 qan vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ drives the four clocked gates of stage B, off while disabled
XNBA2 ck2 qan vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the four clocked gates of stage B

* STAGE B
XPB1 pb qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ same as stage A
XPB2 xb ck2 pb vdd sg13_lv_pmos w=0.4u l=0.13u $ same as stage A
XNB1 xb qb vss vss sg13_lv_nmos w=0.2u l=0.13u $ same as stage A
XPB3 yb ck2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ same as stage A
XNB2 yb xb sb vss sg13_lv_nmos w=0.4u l=0.13u $ same as stage A
XNB3 sb ck2 vss vss sg13_lv_nmos w=0.4u l=0.13u $ same as stage A
XPB4 qb yb vdd vdd sg13_lv_pmos w=0.5u l=0.2u $ same as stage A
XNB4 qb ck2 tb vss sg13_lv_nmos w=0.3u l=0.13u $ same as stage A
XNB5 tb yb vss vss sg13_lv_nmos w=0.3u l=0.13u $ same as stage A
XNRB qb enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ clear only, minimum width

* OUTPUT BUFFER
XPO1 qbn qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small load on the dynamic node
XNO1 qbn qb vss vss sg13_lv_nmos w=0.15u l=0.13u $ small load on the dynamic node
XPO2 clk_div qbn vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ one standard-cell input plus routing, off while disabled
XNO2 clk_div qbn vss vss sg13_lv_nmos w=0.3u l=0.13u $ one standard-cell input plus routing

.ends
