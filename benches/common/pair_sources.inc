* PAIR SOURCES
* A ratio read as the logic drives it, each line behind a stdcell's output
* resistance: ring B's switch turns on at t_power, the trim lines are all high
* until t_code (trim_lines_ratio.inc), and both rings' enables rise together
* at t_on. The logic spaces these steps by reference cycles. The bench spaces
* them by 5 ns, which is far longer than a trim line takes to settle and far
* shorter than any leakage of a floating plate.
* b_powered=1 has ring B's switch on from the operating point instead, for
* benches whose operating point with ring B clamped fails to converge.
.param t_power=1n t_code=6n t_on=11n precondition=1 b_powered=0
Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd})
Ren en_drive en 2.5k
Ven_b en_b_drive 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd})
Ren_b en_b_drive en_b 2.5k
Voff_b off_b_drive 0 pwl(0 {(1 - b_powered)*vdd} {t_power} {(1 - b_powered)*vdd} {t_power + 100p} 0)
Roff_b off_b_drive off_b 2.5k
