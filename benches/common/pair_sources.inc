* PAIR SOURCES
* Ring A's enable and ring B's enable and switch change together at t_on, as
* the logic drives them when a ratio is read, each behind a stdcell's output
* resistance. b_cold=1 holds ring B's switch off until then, so that ring B
* starts from its clamped supply. With b_cold=0 its switch is on from the
* start and both rings start from the same disabled state.
.param t_on=1n a_on=1 b_cold=1
Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 {t_on} 0 {t_on + 100p} {a_on*vdd})
Ren en_drive en 2.5k
Ven_b en_b_drive 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd})
Ren_b en_b_drive en_b 2.5k
Voff_b off_b_drive 0 pwl(0 {b_cold*vdd} {t_on} {b_cold*vdd} {t_on + 100p} 0)
Roff_b off_b_drive off_b 2.5k
