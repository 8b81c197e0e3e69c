* WINDOW COUNTER LOGIC
* The RTL runs in Icarus through d_cosim. Bridge and d_cosim delays are set
* because their 1 ns defaults are a large part of a clk_div period.
aadc [ratio clk_div_b_buffered win_long fine3 fine2 fine1 fine0 coarse2 coarse1 coarse0 en clk_div_buffered ref_clk]
+ [d_ratio d_clk_div_b d_win_long d_fine3 d_fine2 d_fine1 d_fine0 d_coarse2 d_coarse1 d_coarse0 d_en d_clk_div
+ d_ref_clk] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

alogic [d_ratio d_clk_div_b d_win_long d_fine3 d_fine2 d_fine1 d_fine0 d_coarse2 d_coarse1 d_coarse0 d_en
+ d_clk_div d_ref_clk]
+ [d_ring_en d_ref_off d_ref_en d_window d_done d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_tf14 d_tf13 d_tf12 d_tf11 d_tf10 d_tf9 d_tf8 d_tf7 d_tf6 d_tf5 d_tf4 d_tf3 d_tf2 d_tf1 d_tf0
+ d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0] ring_monitor_logic
.model ring_monitor_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/ring_monitor_cosim.vvp"]

adac [d_ring_en d_ref_off d_ref_en d_window d_done d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_tf14 d_tf13 d_tf12 d_tf11 d_tf10 d_tf9 d_tf8 d_tf7 d_tf6 d_tf5 d_tf4 d_tf3 d_tf2 d_tf1 d_tf0
+ d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0]
+ [ring_en ref_off ref_en window done code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ f14_drive f13_drive f12_drive f11_drive f10_drive f9_drive f8_drive f7_drive
+ f6_drive f5_drive f4_drive f3_drive f2_drive f1_drive f0_drive
+ c6_drive c5_drive c4_drive c3_drive c2_drive c1_drive c0_drive] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Trim lines reach the array through a stdcell's output resistance.
Rc0 c0_drive c0 2.5k
Rc1 c1_drive c1 2.5k
Rc2 c2_drive c2 2.5k
Rc3 c3_drive c3 2.5k
Rc4 c4_drive c4 2.5k
Rc5 c5_drive c5 2.5k
Rc6 c6_drive c6 2.5k
Rf0 f0_drive f0 2.5k
Rf1 f1_drive f1 2.5k
Rf2 f2_drive f2 2.5k
Rf3 f3_drive f3 2.5k
Rf4 f4_drive f4 2.5k
Rf5 f5_drive f5 2.5k
Rf6 f6_drive f6 2.5k
Rf7 f7_drive f7 2.5k
Rf8 f8_drive f8 2.5k
Rf9 f9_drive f9 2.5k
Rf10 f10_drive f10 2.5k
Rf11 f11_drive f11 2.5k
Rf12 f12_drive f12 2.5k
Rf13 f13_drive f13 2.5k
Rf14 f14_drive f14 2.5k
