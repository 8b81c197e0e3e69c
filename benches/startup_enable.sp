startup_enable: oscillation after enable rises from the disabled state

* The operating point is the disabled state, so enable rises after 20 ns. The
* run ends 30 ns after enable, half again the limit on the start-up time.
.param code=127 t_enable=20n
.csparam trigger_time={t_enable}
.csparam stop_time={t_enable + 30n}
.include benches/common/dut.inc
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 {t_enable} 0 {t_enable + 100p} {vdd})
Ren en_drive en 2.5k

.control
save v(xdut.tap) v(vdd) v(xdut.xcore.n1) v(xdut.vdd_ring)
tran 50p $&stop_time
let tap = v(xdut.tap)
let n1 = v(xdut.xcore.n1)
let vdd_ring = v(xdut.vdd_ring)
set wr_singlescale
set wr_vecnames
wrdata startup.txt tap vdd n1 vdd_ring
echo "$&trigger_time" > trigger.txt
.endc
.end
