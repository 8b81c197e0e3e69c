pair: frequency ratio of ring A to the reference ring B, and ring B's start-up

.param code=64
.csparam high_level={0.9*vdd}
.csparam low_level={0.1*vdd}
.include benches/common/dut.inc
.include benches/common/reference.inc
.include benches/common/conditioning.inc
.include benches/common/trim_lines_ratio.inc
.include benches/common/pair_sources.inc

.control
* RATIO
* Ring B starts from its clamped supply and both arrays are preconditioned,
* as in a ratio read of the product.
let ratio = 0
benches/common/ratio ratio 3 11 10p 200n
let const.ratio = ratio

* START-UP OF RING B
* From ring B's switch turning on (off at half the supply, falling) to the
* first full-swing rise of its clk_div, the first edge that the logic counts.
* The enable rises with the switch here, without the precondition, which is
* the hardest case for the switched supply. The run ends 60 ns after the
* switch turns on, half again the limit.
alterparam precondition = 0
alterparam t_power = 10n
alterparam t_code = 10.5n
alterparam t_on = 10n
reset
benches/common/run_to_rise clk_div_b $&high_level 1 20p 70n v(off_b)
let t_on_b = 0
let clk_div_b_at_on = 1
let t_edge_b = 0
meas tran t_on_b when v(off_b)=$&vdd_half fall=1
meas tran clk_div_b_at_on find v(clk_div_b) at=10n
meas tran t_edge_b when v(clk_div_b)=$&high_level rise=1 from=10n
if t_on_b > 0 and t_edge_b > t_on_b and clk_div_b_at_on < $&low_level
  let t_start_b_ns = (t_edge_b - t_on_b)*1e9
  print t_start_b_ns
else
  echo "t_start_b_ns not measured: clk_div_b has no full-swing rise after ring B's switch turns on"
end

setplot const
if ratio > 0
  let ratio_error_pct = (ratio - 1)*100
  print ratio_error_pct
end
rusage time
.endc
.end
