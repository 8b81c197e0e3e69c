* SUPPLY RAMP
* The trigger is the instant at which the ramp passes 1.08 V. The run ends 40 ns
* after it, twice the limit on the start-up time.
.csparam trigger_time={t_ramp*1.08/vdd}
.csparam stop_time={t_ramp*1.08/vdd + 40n}
.include benches/common/dut.inc
.include benches/common/conditioning.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Ren vdd en 2.5k

.control
save v(xdut.tap) v(vdd) v(xdut.xcore.n1) v(xdut.vdd_ring)
tran 20p $&stop_time
let tap = v(xdut.tap)
let n1 = v(xdut.xcore.n1)
let vdd_ring = v(xdut.vdd_ring)
set wr_singlescale
set wr_vecnames
wrdata startup.txt tap vdd n1 vdd_ring
echo "$&trigger_time" > trigger.txt
.endc
