startup_enable: oscillation after enable rises from the disabled state

.param code=127 t_enable=100n
.csparam trigger_time={t_enable}
.include benches/common/dut.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 {t_enable} 0 {t_enable + 100p} {vdd})
Ren en_drive en 2.5k

.control
save v(xdut.tap) v(vdd)
tran 20p 160n
let tap = v(xdut.tap)
set wr_singlescale
set wr_vecnames
wrdata startup.txt tap vdd
echo "$&trigger_time" > trigger.txt
.endc
.end
