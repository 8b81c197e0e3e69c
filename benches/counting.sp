counting: whole circuit with the window counter at code 64

.param code_coarse=4 code_fine=0 t_enable=50n
.include benches/common/dut.inc
.include benches/common/conditioning.inc
.include benches/common/logic.inc

Vdd vdd 0 {vdd}

* PINS
Vref ref_source 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
Rref ref_source ref_clk 1k
Ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 100p} {vdd})
Ren en_source en 1k
Vwin win_long 0 0
Vratio ratio 0 0
Vclk_b clk_div_b_buffered 0 0
Vc0 coarse0 0 {vdd*(code_coarse - 2*floor(code_coarse/2))}
Vc1 coarse1 0 {vdd*(floor(code_coarse/2) - 2*floor(code_coarse/4))}
Vc2 coarse2 0 {vdd*floor(code_coarse/4)}
Vf0 fine0 0 {vdd*(code_fine - 2*floor(code_fine/2))}
Vf1 fine1 0 {vdd*(floor(code_fine/2) - 2*floor(code_fine/4))}
Vf2 fine2 0 {vdd*(floor(code_fine/4) - 2*floor(code_fine/8))}
Vf3 fine3 0 {vdd*floor(code_fine/8)}

.control
save v(xdut.tap) v(ref_clk) v(window) v(done) v(vdd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)

* The run stops 1 ns after the first fall of ref_clk once done has risen,
* where the reference samples the first code. ref_clk falls through vdd/2 at
* 35.05 ns and every 50 ns after, as Vref gives. Enable rises 10 ns before a
* reference edge, as it did at 100 ns.
stop when v(done) > $&vdd_half
tran 20p 2.5u
if time[length(time) - 1] < 2.5u
  let done_time = time[length(time) - 1]
  let sample_end = 35.05n + 50n*ceil((done_time - 35.05n)/50n) + 1n
  delete all
  stop when time > $&sample_end
  resume
end
delete all
let tap = v(xdut.tap)
set wr_singlescale
set wr_vecnames
wrdata counting.txt tap ref_clk window done code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10 code11 code12 code13 code14 code15 vdd
.endc
.end
