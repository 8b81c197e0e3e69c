ratio: whole circuit with both rings and the logic in ratio mode at code 64

.param code_coarse=4 code_fine=0 t_enable=50n
.csparam vdd_half={vdd/2}
.include benches/common/conditioning.inc

* RING A
* As in dut.inc, but enabled by the logic's ring_en, which in ratio mode rises
* only after the trim arrays are preconditioned.
.include analog/ring_core.sp
.include analog/ring_monitor_analog.sp
Xdut en_a c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ clk_div vdd 0 ring_monitor_analog
Vlogic vdd_logic 0 {vdd}
Xload clk_div_buffered clk_div vdd_logic 0 sg13g2_buf_4
.include benches/common/reference.inc
.include benches/common/logic.inc

Vdd vdd 0 {vdd}

* PINS
Vref ref_source 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
Rref ref_source ref_clk 1k
Ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 100p} {vdd})
Ren en_source en 1k
Vratio ratio 0 {vdd}
Vwin win_long 0 0
Vc0 coarse0 0 {vdd*(code_coarse - 2*floor(code_coarse/2))}
Vc1 coarse1 0 {vdd*(floor(code_coarse/2) - 2*floor(code_coarse/4))}
Vc2 coarse2 0 {vdd*floor(code_coarse/4)}
Vf0 fine0 0 {vdd*(code_fine - 2*floor(code_fine/2))}
Vf1 fine1 0 {vdd*(floor(code_fine/2) - 2*floor(code_fine/4))}
Vf2 fine2 0 {vdd*(floor(code_fine/4) - 2*floor(code_fine/8))}
Vf3 fine3 0 {vdd*floor(code_fine/8)}

* RING ENABLES
* The logic's ring_en, ref_en and ref_off reach the rings through a stdcell's
* output resistance, as the trim lines do.
Rring_en ring_en en_a 2.5k
Rref_en ref_en en_b 2.5k
Rref_off ref_off off_b 2.5k

.control
save v(xdut.tap) v(xref.tap) v(ref_clk) v(window) v(done) v(vdd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)

* As in counting, the run stops 1 ns after the first fall of ref_clk once
* done has risen, where the reference samples the first code.
stop when v(done) > $&vdd_half
tran 20p 1.5u
if time[length(time) - 1] < 1.5u
  let done_time = time[length(time) - 1]
  let sample_end = 35.05n + 50n*ceil((done_time - 35.05n)/50n) + 1n
  delete all
  stop when time > $&sample_end
  resume
end
delete all
let tap = v(xdut.tap)
let tap_b = v(xref.tap)
set wr_singlescale
set wr_vecnames
wrdata ratio.txt tap tap_b ref_clk window done code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10 code11 code12 code13 code14 code15 vdd
.endc
.end
