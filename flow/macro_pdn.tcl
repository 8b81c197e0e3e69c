set platform $::env(PLATFORM_DIR)

# LIBRARIES
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $::env(LAYOUT_DIR)/ring_monitor_analog.lef
read_lef $::env(LAYOUT_DIR)/ring_reference.lef

# NETLIST
# Written into the run's folder, because the floorplan needs a linked design.
# Four inverters stand in for the logic, and no signal is connected.
set logic_cells 4
set netlist [open macro_pdn.v w]
puts $netlist "module macro_pdn ();"
puts $netlist "  ring_monitor_analog ring_a ();"
puts $netlist "  ring_reference ring_b ();"
for {set index 0} {$index < $logic_cells} {incr index} {
    puts $netlist "  sg13g2_inv_1 logic_$index ();"
}
puts $netlist "endmodule"
close $netlist
read_verilog macro_pdn.v
link_design macro_pdn
set block [ord::get_db_block]

# FLOORPLAN
# The platform's core margin of 17.5 um, rounded up to the site grid (0.48 by
# 3.78 um), which initialize_floorplan would otherwise do itself. The core is
# 41 rows tall, just over the two macros' 154.93 um, and 571 sites wide: a
# logic strip of 100.8 um, a gap of 9.6 um for the routes to the macros'
# left-edge pins, and the macros' 163.4 um. make macro-pdn-sweep moves the
# stack up by MACRO_SHIFT in a core 20 rows (one grid pitch) taller.
set site_width 0.48
set row_height 3.78
set margin_x [expr {37 * $site_width}]
set margin_y [expr {5 * $row_height}]
set core_x [expr {$margin_x + 571 * $site_width}]
set core_rows 41
set shift 0.0
if {[info exists ::env(MACRO_SHIFT)]} {
    set core_rows 61
    set shift $::env(MACRO_SHIFT)
}
set core_y [expr {$margin_y + $core_rows * $row_height}]
initialize_floorplan -site CoreSite \
    -die_area [list 0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]] \
    -core_area [list $margin_x $margin_y $core_x $core_y]

# MACROS
set macro_x [expr {$margin_x + 230 * $site_width}]
set macro_height [ord::dbu_to_microns [[[$block findInst ring_a] getMaster] getHeight]]
set macro_y [expr {$margin_y + $shift}]
place_inst -name ring_a -location [list $macro_x $macro_y] -orientation R0 -status FIRM
place_inst -name ring_b -location [list $macro_x [expr {$macro_y + $macro_height}]] \
    -orientation R0 -status FIRM
cut_rows

# LOGIC STAND-INS
# Two rows at the bottom and two at mid-height, in both row orientations
set index 0
foreach {row site} {0 26 1 105 20 26 21 185} {
    set orientation [expr {$row % 2 ? "MX" : "R0"}]
    set location [list [expr {$margin_x + $site * $site_width}] [expr {$margin_y + $row * $row_height}]]
    place_inst -name logic_$index -location $location -orientation $orientation -status FIRM
    incr index
}

# POWER GRID
source $::env(PDN_TCL)
pdngen
write_def macro_pdn.def

# CHECKS
foreach net {VDD VSS} {
    check_power_grid -net $net
}
source [file join [file dirname [info script]] macro_supply_cuts.tcl]
