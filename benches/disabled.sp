disabled: supply current and node activity after enable falls, at code 0

.param code=0 t_disable=60n
.include benches/common/dut.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd} {t_disable} {vdd} {t_disable + 100p} 0)
Ren en_drive en 2.5k

* The core is simulated as its flat extracted netlist, so the tap buffer's
* inner nets carry the flattened names (xtap_m0 for xtap.m0).
.control
save i(Vdd) v(vdd)
+ v(xdut.xcore.n0) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3)
+ v(xdut.xcore.n4) v(xdut.xcore.n5) v(xdut.xcore.n6) v(xdut.tap) v(clk_div)
+ v(xdut.xcore.xtap_m0) v(xdut.xcore.xtap_m1) v(xdut.xcore.xtap_m2)
+ v(xdut.xcore.xtap_m3) v(xdut.xcore.xtap_m4) v(xdut.xcore.xtap_m5)
+ v(xdut.xcore.xtap_m6) v(xdut.xcore.xtap_d0) v(xdut.xcore.xtap_d2)
+ v(xdut.xcore.xtap_d3) v(xdut.xcore.xtap_d4) v(xdut.xcore.xtap_d5)
+ v(xdut.xcore.xtap_d6) v(xdut.xdivider.enb) v(xdut.xdivider.ckb)
+ v(xdut.xdivider.ck1) v(xdut.xdivider.ck2) v(xdut.xdivider.xa)
+ v(xdut.xdivider.ya) v(xdut.xdivider.qa) v(xdut.xdivider.qan)
+ v(xdut.xdivider.xb) v(xdut.xdivider.yb) v(xdut.xdivider.qb)
+ v(xdut.xdivider.qbn)
tran 50p 460n

* Settle for 200 ns after enable falls, then count for 200 ns on every node of
* the ring, tap buffer and divider that a gate drives. Stack nodes between two
* off devices and trim bottom plates are left out, because they drift with
* leakage rather than switch.
meas tran supply_current avg i(Vdd) from=260n to=460n
let i_disabled_ua = -supply_current*1e6

let counted = time ge 260n
let points = length(time)
let toggles = 0
foreach node xdut.xcore.n0 xdut.xcore.n1 xdut.xcore.n2 xdut.xcore.n3 xdut.xcore.n4 xdut.xcore.n5 xdut.xcore.n6 xdut.tap clk_div xdut.xcore.xtap_m0 xdut.xcore.xtap_m1 xdut.xcore.xtap_m2 xdut.xcore.xtap_m3 xdut.xcore.xtap_m4 xdut.xcore.xtap_m5 xdut.xcore.xtap_m6 xdut.xcore.xtap_d0 xdut.xcore.xtap_d2 xdut.xcore.xtap_d3 xdut.xcore.xtap_d4 xdut.xcore.xtap_d5 xdut.xcore.xtap_d6 xdut.xdivider.enb xdut.xdivider.ckb xdut.xdivider.ck1 xdut.xdivider.ck2 xdut.xdivider.xa xdut.xdivider.ya xdut.xdivider.qa xdut.xdivider.qan xdut.xdivider.xb xdut.xdivider.yb xdut.xdivider.qb xdut.xdivider.qbn
  let level = v($node) gt v(vdd)/2
  let changes = abs(level[1,points - 1] - level[0,points - 2])*counted[1,points - 1]
  let toggles = toggles + mean(changes)*length(changes)
end
print i_disabled_ua toggles
.endc
.end
