# Sourced by layout/ring_monitor_analog.tcl and layout/ring_reference.tcl, which
# set $macro and $switch_gate. Reads the leaves' GDS from the folder above and
# writes $macro.gds and its LEF into the current folder. All dimensions are in
# um, on the core's axes.

# FLOORPLAN
# The divider sits under the core with its clk under the core's tap, and the
# filter to the core's right, on the core's y axis. The switch sits over the
# filter's pins, in the gap that the filter's plates leave above them.
set core_box {-2.2 -19.2 78.8 48.065}
set divider_y -26.2
set filter_x 84.8
set filter_width 72.4
set left_edge -6.2
set bottom_edge -28.2
set right_edge [expr {$filter_x + $filter_width}]
# Two tracks over the trim lines. Ring B's off line takes the upper one, a
# track clear of f14, and the extra height lets a TopMetal2 stripe of each
# net land on both bars wherever the macro is placed on the 75.6 um pitch.
set top_edge [expr {[lindex $core_box 3] + 1.2}]
set tap_x 33.26
set lines {c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14}
set line_y0 35.215
set line_pitch 0.6
set off_line_y [expr {$line_y0 + 23 * $line_pitch}]

# Leaf rails and pins, in their own coordinates
set core_vdd {-15.6 -15.0}
set core_vdd_ring {-8.3 -7.7}
set core_vss {-14.2 -13.6}
set core_vss2_bottom -18.7
set core_en_y -7.3
set divider_vdd {5.1 5.7}
set divider_en_y 0.3
set divider_clk_div_y 2.05
set filter_vdd {-5.655 -3.0}
set filter_vdd_ring {-11.4 -6.345}
set filter_vss_bottom -16.4
set filter_vss_top -12.0
set filter_vss_strap 11.4
set filter_vdd_strap 6.0
set switch_x 81.0
set switch_y -2.0
set switch_width 15.06
set switch_off_y 1.75
set switch_vss_y 0.565
set switch_vdd {6.7 7.9}
set switch_out {2.3 0.0 15.06 1.2}

# Straps
set vdd_strap [list [expr {[lindex $core_box 2] + 0.5}] [expr {$switch_x + $switch_width}]]
set vdd_finger_right 80.45
set switch_vss_x [expr {$switch_x + 0.3}]
set divider_supply_x {-4.2 -3.2}
set enable_x -5.05

# Supply bars on TopMetal1, clear of the core's node straps (x 74.39) and the
# filter's top plates (x 90.7) by more than TM1.b
set vdd_bar {76.2 80.9}
set vss_bar {83.3 88.9}
set vdd_bar_field [list 79.5 6.0 80.5 47.5]
set vss_bar_field [list 85.0 -27.8 88.4 -16.9]

# PRIMITIVES
set device_prefix $macro
source [file join [file dirname [info script]] primitives.tcl]

# LEAVES
# Read-only, so that each leaf's GDS goes out as it came in, EXTBlock included.
gds readonly true
foreach leaf {ring_core divider supply_filter supply_switch} {
    gds read ../$leaf.gds
}
load $macro
proc place {leaf x y} {
    box 0um 0um 0um 0um
    getcell $leaf child 0 0 parent ${x}um ${y}um
}
place ring_core 0 0
place divider 0 $divider_y
place supply_filter $filter_x 0
place supply_switch $switch_x $switch_y

# Each port is set up while its pin's box is still current.
proc port_pin {name layer class use x1 y1 x2 y2} {
    pin $name $layer $x1 $y1 $x2 $y2
    port class $class
    port use $use
}

# SUPPLY BARS
# Full-height TopMetal1 bars, so that every TopMetal2 stripe of the kit's
# grid that crosses the macro lands on one of each. TopMetal2 stays clear.
# The bars are the only supply ports, and they are made ahead of every other
# label, because a port is made from the one label under the current box.
proc supply_bar {bar field} {
    global bottom_edge top_edge
    rect m6 [lindex $bar 0] $bottom_edge [lindex $bar 1] $top_edge
    via_field $field 1 5
    rect via5 {*}$field
}
supply_bar $vdd_bar $vdd_bar_field
supply_bar $vss_bar $vss_bar_field
port_pin vdd m6 inout power [lindex $vdd_bar 0] $bottom_edge [lindex $vdd_bar 1] $top_edge
port_pin vss m6 inout ground [lindex $vss_bar 0] $bottom_edge [lindex $vss_bar 1] $top_edge

# VSS
# One Metal1 band under the divider, which its rail abuts, with risers to
# the core's lower ground rail and to the filter's vss strap.
rect m1 $left_edge $bottom_edge [expr {$filter_x + $filter_vss_strap}] [expr {$divider_y + 0.3}]
rect m1 40.0 $divider_y [lindex $core_box 2] [expr {$core_vss2_bottom + 0.3}]
rect m1 $filter_x $divider_y [expr {$filter_x + $filter_vss_strap}] $filter_vss_bottom

# The ring's own ground rail joins the core's lower rail only through single
# via cuts at the core's ends, so it gets a Metal1 strap of its own to the
# filter's vss, past the VDD branch below it.
rect m1 [lindex $core_box 2] [lindex $core_vss 0] [expr {$filter_x + 1.0}] [lindex $core_vss 1]
rect m1 80.85 $filter_vss_bottom [expr {$filter_x + 1.0}] $filter_vss_top

# VDD
# The ring's feed stays on Metal1 from the pin at the top edge down to the
# switch, because a via cut is 20 ohm. The core's tap buffer and the divider
# draw little and branch off ahead of the switch, down a Metal1 finger in the
# gap, on Metal2 through four cuts at each end, and on the left.
rect m1 [lindex $vdd_strap 0] [expr {$switch_y + [lindex $switch_vdd 0]}] [lindex $vdd_strap 1] $top_edge
rect m1 [lindex $vdd_strap 0] [lindex $filter_vdd 0] $vdd_finger_right $top_edge
set branch_x {79.6 80.2}
set branch_top [expr {[lindex $filter_vdd 0] + 0.4}]
set branch_bottom [expr {[lindex $core_vdd 0] - 0.5}]
rect m1 [lindex $core_box 2] [lindex $core_vdd 0] 80.35 [lindex $core_vdd 1]
rect m1 [lindex $vdd_strap 0] $branch_bottom 80.35 [lindex $core_vdd 1]
rect m2 [lindex $vdd_strap 0] [expr {$branch_bottom + 0.05}] 80.45 [expr {$branch_top + 0.85}]
foreach x $branch_x {
    foreach y [list $branch_top [expr {$branch_top + 0.6}] [expr {$branch_bottom + 0.3}] \
            [expr {$branch_bottom + 0.9}]] {
        via_stack $x $y 1 2
    }
}
rect m1 [lindex $divider_supply_x 0] [expr {$divider_y + [lindex $divider_vdd 0]}] \
    [lindex $divider_supply_x 1] [lindex $core_vdd 1]
rect m1 [lindex $divider_supply_x 0] [lindex $core_vdd 0] [lindex $core_box 0] [lindex $core_vdd 1]
rect m1 [lindex $divider_supply_x 0] [expr {$divider_y + [lindex $divider_vdd 0]}] \
    [lindex $core_box 0] [expr {$divider_y + [lindex $divider_vdd 1]}]

# VDD_SWITCHED
# The switch's bottom bus meets the filter's vdd strap at its full width.
lassign $switch_out x1 y1 x2 y2
rect m1 $filter_x [lindex $filter_vdd 0] [expr {$filter_x + $filter_vdd_strap}] [expr {$switch_y + $y2}]
box [expr {$filter_x + 1.0}]um [lindex $filter_vdd 1]um [expr {$filter_x + 1.5}]um [expr {$switch_y + $y1}]um
label vdd_switched c m1

# OFF
# The clamp's source goes to vss on Metal2 over the VDD_RING straps, down to
# the ring's ground strap. Ring A's header stays on, so its gate joins that
# strap. Ring B's gate rises on Metal4 past the bars' via fields and runs
# over the trim lines to the left edge.
set off_y [expr {$switch_y + $switch_off_y}]
set clamp_vss_y [expr {$switch_y + $switch_vss_y}]
set vss_drop_y [expr {$filter_vss_top - 0.5}]
via_stack $switch_vss_x $clamp_vss_y 1 2
via_stack $switch_vss_x $vss_drop_y 1 2
if {$switch_gate eq "vss"} {
    via_stack $switch_vss_x $off_y 1 2
    rect m2 [expr {$switch_vss_x - 0.15}] $vss_drop_y [expr {$switch_vss_x + 0.15}] $off_y
} else {
    rect m2 [expr {$switch_vss_x - 0.15}] $vss_drop_y [expr {$switch_vss_x + 0.15}] $clamp_vss_y
    via_stack $switch_vss_x $off_y 1 4
    rect m4 [expr {$switch_vss_x - 0.15}] $off_y [expr {$switch_vss_x + 0.15}] [expr {$off_line_y + 0.15}]
    rect m4 $left_edge [expr {$off_line_y - 0.15}] [expr {$switch_vss_x + 0.15}] [expr {$off_line_y + 0.15}]
}

# VDD_RING
# As wide as the filter's pin wherever the gap allows.
rect m1 [lindex $core_box 2] [lindex $core_vdd_ring 0] [expr {$filter_x + 1.0}] [lindex $core_vdd_ring 1]
rect m1 [lindex $vdd_strap 0] [lindex $filter_vdd_ring 0] [expr {$filter_x + 1.0}] [lindex $filter_vdd_ring 1]
box [expr {[lindex $core_box 2] + 1.0}]um [lindex $core_vdd_ring 0]um [expr {[lindex $core_box 2] + 1.5}]um [lindex $core_vdd_ring 1]um
label vdd_ring c m1

# TAP
rect m2 [expr {$tap_x - 0.15}] [expr {$divider_y + 5.7}] [expr {$tap_x + 0.15}] [expr {[lindex $core_box 1] + 0.3}]
box [expr {$tap_x - 0.15}]um [expr {$divider_y + 6.2}]um [expr {$tap_x + 0.15}]um [expr {$divider_y + 6.5}]um
label tap c m2

# EN
# One Metal3 riser feeds the divider's enable from the core's.
rect m2 $left_edge [expr {$core_en_y - 0.15}] [lindex $core_box 0] [expr {$core_en_y + 0.15}]
set divider_en [expr {$divider_y + $divider_en_y}]
rect m2 [expr {$enable_x - 0.15}] [expr {$divider_en - 0.15}] [lindex $core_box 0] [expr {$divider_en + 0.15}]
via_stack $enable_x $core_en_y 2 3
via_stack $enable_x $divider_en 2 3
rect m3 [expr {$enable_x - 0.15}] $divider_en [expr {$enable_x + 0.15}] $core_en_y

# CLK_DIV
set clk_div_y [expr {$divider_y + $divider_clk_div_y}]
rect m2 $left_edge [expr {$clk_div_y - 0.15}] [lindex $core_box 0] [expr {$clk_div_y + 0.15}]

# TRIM LINES
set index 0
foreach line $lines {
    set y [expr {$line_y0 + $index * $line_pitch}]
    rect m4 $left_edge [expr {$y - 0.15}] [lindex $core_box 0] [expr {$y + 0.15}]
    incr index
}

# SIGNAL PORTS
set pin_right [expr {$left_edge + 0.6}]
port_pin en m2 input signal $left_edge [expr {$core_en_y - 0.15}] $pin_right [expr {$core_en_y + 0.15}]
set index 0
foreach line $lines {
    set y [expr {$line_y0 + $index * $line_pitch}]
    port_pin $line m4 input signal $left_edge [expr {$y - 0.15}] $pin_right [expr {$y + 0.15}]
    incr index
}
if {$switch_gate ne "vss"} {
    port_pin off m4 input signal $left_edge [expr {$off_line_y - 0.15}] $pin_right [expr {$off_line_y + 0.15}]
}
port_pin clk_div m2 output signal $left_edge [expr {$clk_div_y - 0.15}] $pin_right [expr {$clk_div_y + 0.15}]


# OUTPUT
write_layout $macro
lef write $macro.lef -hide
quit -noprompt
