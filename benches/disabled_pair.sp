disabled_pair: supply current of the macro with the reference ring, ratio mode off

* Ring A runs until t_disable and is then disabled, as in the disabled bench.
* Ring B stays disabled with its switch off, as the logic holds it outside
* ratio mode. Ring B's clk_div load sits on the logic's supply, like ring A's,
* so that Vdd carries the analog current alone.
.param code=0 t_disable=60n
.include benches/common/dut.inc
.include benches/common/reference.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd} {t_disable} {vdd} {t_disable + 100p} 0)
Ren en_drive en 2.5k
Ven_b en_b_drive 0 0
Ren_b en_b_drive en_b 2.5k
Voff_b off_b_drive 0 {vdd}
Roff_b off_b_drive off_b 2.5k

.control
save i(Vdd) v(xref.vdd_ring)
tran 50p 460n

* Current over the last 200 ns, as in the disabled bench. Ring B's supply is
* taken at its highest over the whole run, ring A's running part included.
meas tran supply_current avg i(Vdd) from=260n to=460n
meas tran vdd_ring_b_max max v(xref.vdd_ring)
let i_disabled_ua = -supply_current*1e6
let vdd_ring_b_mv = vdd_ring_b_max*1e3
print i_disabled_ua vdd_ring_b_mv
rusage time
.endc
.end
