startup_supply: oscillation after the supply ramp, enable tied high

* The trigger is the instant at which the 1 us ramp passes 1.08 V.
.param code=127 t_ramp=1u
.csparam trigger_time={t_ramp*1.08/vdd}
.include benches/common/dut.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Ren vdd en 2.5k

.control
save v(xdut.tap) v(vdd)
tran 20p 1.06u
let tap = v(xdut.tap)
set wr_singlescale
set wr_vecnames
wrdata startup.txt tap vdd
echo "$&trigger_time" > trigger.txt
.endc
.end
