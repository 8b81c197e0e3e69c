pair: frequency ratio of ring A to the reference ring B, and ring B's start-up

.param code=64
.csparam high_level={0.9*vdd}
.csparam low_level={0.1*vdd}
.include benches/common/dut.inc
.include benches/common/reference.inc
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc
.include benches/common/pair_sources.inc

.control
* Figures kept across runs live in the constant plot, current until the
* first analysis.
let ratio = 0
let ratio_cold = 0

* RATIO FROM EQUAL STATES
* Ring B's switch is on in the operating point, so that both rings start from
* the same disabled state and the ratio holds only what differs between them.
alterparam b_cold = 0
reset
benches/common/ratio ratio 3 11 10p 200n
let const.ratio = ratio

* RATIO FROM THE CLAMPED STATE
* Ring B starts from its clamped supply, as it does in the product. The bottom
* plates of its trim units that are off then start from 0 V under every node,
* where ring A's sit at 0 V under nodes that rest high, and the two rings load
* their nodes differently until leakage settles the plates.
alterparam b_cold = 1
reset
benches/common/ratio ratio_cold 3 11 10p 200n
let const.ratio_cold = ratio_cold

* START-UP OF RING B
* From ring B's switch turning on (off at half the supply, falling) to the
* first full-swing rise of its clk_div, the first edge that the logic counts.
* The run ends 60 ns after the switch turns on, half again the limit.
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
if ratio > 0 and ratio_cold > 0
  let ratio_error_pct = (ratio - 1)*100
  let ratio_cold_error_pct = (ratio_cold - 1)*100
  print ratio_error_pct ratio_cold_error_pct
end
rusage time
.endc
.end
