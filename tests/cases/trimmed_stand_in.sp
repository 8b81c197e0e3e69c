trimmed stand-in: a tap whose period is linear in code, flat from dead_code

.param vdd=1.2 code=64 period_code0=3.7n period_step=26.5p dead_code=128
.csparam vdd_half={vdd/2}

Vdd vdd 0 {vdd}
Rload vdd 0 12k
Xdut vdd 0 stand_in

.subckt stand_in vdd vss
Vtap tap vss pulse(0 {vdd*(code < dead_code)} 1n 50p 50p {(period_code0 + period_step*code)/2 - 50p} {period_code0 + period_step*code})
Rtap tap vss 1k
.ends stand_in

.end
