current_design ring_monitor_logic

# CLOCKS
create_clock -name ref_clk -period 50 [get_ports ref_clk]
create_clock -name clk_div -period 8 [get_ports clk_div]
create_clock -name clk_div_b -period 8 [get_ports clk_div_b]

# The reference domain runs behind the en gate, a plain AND that takes
# ref_clk straight from its port. The gate's output gets a combinational
# generated clock that masters the whole domain, so that the enable side is
# never traced as clock. Synthesis renames the gate and the flow buffers en,
# so the gate is found as the one load of ref_clk, and must be an AND.
proc reference_gate_output {} {
  set loads [get_pins -quiet -of_objects [get_nets ref_clk] -filter "direction == input"]
  if {[llength $loads] != 1} {
    error "ref_clk must drive exactly one gate, found [llength $loads] loads"
  }
  set gate [get_cells -of_objects [lindex $loads 0]]
  set master [get_property [get_lib_cells -of_objects $gate] name]
  if {![string match sg13g2_and2_* $master]} {
    error "ref_clk drives $master, not an AND gate"
  }
  return [get_pins -of_objects $gate -filter "direction == output"]
}
set reference_gate [reference_gate_output]
create_generated_clock -name ref_clk_gated -combinational \
  -source [get_ports ref_clk] $reference_gate

# The window domain runs on the gated ref_clk or, in ratio mode, on
# clk_div_b, through a mux that the static ratio pin selects. Its clock is
# the faster one, clk_div_b, generated on the mux output, which also covers
# the 50 ns choice. A second clock on the same pin would be neater for STA,
# but clock tree synthesis stops on two clocks of one net (CTS-0114). The
# mux is found as the one load of clk_div_b.
proc window_select_output {} {
  set loads [get_pins -quiet -of_objects [get_nets clk_div_b] -filter "direction == input"]
  if {[llength $loads] != 1} {
    error "clk_div_b must drive exactly one mux, found [llength $loads] loads"
  }
  set select [get_cells -of_objects [lindex $loads 0]]
  set master [get_property [get_lib_cells -of_objects $select] name]
  if {![string match sg13g2_mux2_* $master]} {
    error "clk_div_b drives $master, not a mux"
  }
  return [get_pins -of_objects $select -filter "direction == output"]
}
create_generated_clock -name window_clk -combinational \
  -source [get_ports clk_div_b] [window_select_output]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_input_transition 0.1 [get_ports ref_clk]
set_load 0.02 [get_ports {trim_coarse[*] trim_fine[*]}]
set_load 0.01 [get_ports {code[*] done}]
set_load 0.02 [get_ports {ring_en ref_en}]
# ref_off drives the gates of ring B's supply switch, 0.32 pF at tt with
# the 86/0.3 um header on.
set_load 0.4 [get_ports ref_off]

# OUTPUTS
set_output_delay -clock ref_clk -max 10 [get_ports {code[*] done}]
set_output_delay -clock ref_clk -min 0 [get_ports {code[*] done}]

# In ratio mode the reference domain ends the trim precondition and, one
# cycle later, raises both ring enables. The lines must settle and the
# enables arrive long before that cycle ends, so they get the same bound.
set_max_delay 8 -from [get_clocks ref_clk_gated] -to [get_ports {trim_coarse[*] trim_fine[*] ring_en ref_en}]

# ASYNCHRONOUS INPUTS
# en and win_long reach only synchronisers, reset pins, the clock gate, the
# trim lines and the two rings' enable and supply switch outputs. Like the
# crossings below, they are bounded by one ring period and have no hold check.
set_max_delay 8 -from [get_ports {en win_long}]
set_false_path -hold -from [get_ports {en win_long}]

# ratio is static like the trim words, changed only while en is low.
set_max_delay 8 -from [get_ports ratio]
set_false_path -hold -from [get_ports ratio]

# Static trim words pass straight through the decoders and get the same bound.
set_max_delay 8 -from [get_ports {coarse[*] fine[*]}] -to [get_ports {trim_coarse[*] trim_fine[*]}]
set_false_path -hold -from [get_ports {coarse[*] fine[*]}]

# CLOCK CROSSINGS
# The domains meet only at two-flop synchronisers and at hold_count, which
# stays still for at least two reference cycles before code loads it. One
# ring period bounds each crossing, without clock latency, and hold is not
# checked.
# The window domain is bounded in the same way against both other domains.
set asynchronous_pairs {
  {clk_div ref_clk_gated}
  {clk_div window_clk}
  {ref_clk_gated window_clk}
}
foreach pair $asynchronous_pairs {
  lassign $pair first second
  foreach {from to} [list $first $second $second $first] {
    set_max_delay 8 -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  }
}
