# Run by make layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/supply_switch.tcl
# Writes supply_switch.gds into the current folder. All dimensions are in um.

# DEVICE SIZES
# Must equal analog/supply_switch.sp: total width, length, fingers.
set header_w 86.0
set header_l 0.3
set header_fingers 20
set clamp_w 0.3
set clamp_l 2.0

# FLOORPLAN
# The header's fingers stand in one row between two buses: vdd on Metal1 at
# the top, over the well tie, and vdd_switched on Metal1 at the bottom, fed
# from the header's drains through a Metal2 sheet. The gates meet on one
# Metal1 bar under the row. The clamp sits under the bar's left end, between
# the vss tie and the vdd_switched bus.
set header_x 7.8
set header_y 4.2
set finger_pitch 0.68
set first_contact [expr {$header_x - 6.8}]
set top_bus [list [expr {$header_y + 2.5}] [expr {$header_y + 3.7}]]
set bottom_bus {4.2 0.0 15.06 1.2}
set gate_bar [list 0.0 1.5 [expr {$header_x + 6.59}] 2.005]
set vss_pad {0.0 0.1 1.0 1.03}
set clamp_x 1.3
set clamp_y 0.1
set left_edge 0.0
set right_edge [expr {$header_x + 7.26}]

# PRIMITIVES
set device_prefix supply_switch
source [file join [file dirname [info script]] primitives.tcl]

# LAYOUT
load supply_switch

# HEADER
# The generator places the device by its bounding box, which reaches 7.26 um
# either side of the middle and 2.425 um under it (the gate contacts' poly).
# Contact columns alternate drain and source from the left: the even ones
# (11) take vdd, the odd ones (10) vdd_switched.
box [expr {$header_x - 7.26}]um [expr {$header_y - 2.425}]um \
    [expr {$header_x - 7.26}]um [expr {$header_y - 2.425}]um
magic::gencell sg13g2::sg13_lv_pmos ${device_prefix}_header w [expr {$header_w / $header_fingers}] \
    l $header_l nf $header_fingers viasrc 0 viadrn 0 viagate 0 topc 0 botc 1 guard 0
set strip_bottom [expr {$header_y - 1.985}]
set strip_top [expr {$header_y + 2.175}]

# well and its tie under the vdd bus
lassign $top_bus bus_bottom bus_top
rect nwell [expr {$header_x - 7.26}] [expr {$header_y + 2.0}] $right_edge [expr {$bus_top + 0.25}]
rect nsd [expr {$header_x - 6.9}] [expr {$bus_bottom + 0.3}] [expr {$header_x + 6.9}] [expr {$bus_top - 0.3}]
set middle [expr {($bus_bottom + $bus_top) / 2.0}]
rect nsc [expr {$header_x - 6.83}] [expr {$middle - 0.08}] [expr {$header_x + 6.83}] [expr {$middle + 0.08}]
rect m1 [expr {$header_x - 7.2}] $bus_bottom [expr {$header_x + 7.2}] $bus_top

# sources up to the bus, drains through Via1 to the sheet
for {set column 0} {$column <= $header_fingers} {incr column} {
    set x [expr {$first_contact + $column * $finger_pitch}]
    if {$column % 2 == 0} {
        rect m1 [expr {$x - 0.13}] $strip_top [expr {$x + 0.13}] $bus_bottom
    } else {
        rect via1 [expr {$x - 0.1}] [expr {$strip_bottom + 0.085}] [expr {$x + 0.1}] [expr {$strip_top - 0.35}]
    }
}

# GATES
rect m1 {*}$gate_bar

# CLAMP
set clamp [device nmos $clamp_w $clamp_l top $clamp_x $clamp_y]
set gate [dict get $clamp gate]
rect m1 [expr {$gate - 0.13}] [lindex [dict get $clamp head] 0] [expr {$gate + 0.13}] [lindex $gate_bar 1]
rect m1 {*}$vss_pad
lassign [dict get $clamp strip] y1 y2
rect m1 [lindex $vss_pad 0] $y1 [expr {[dict get $clamp left] + 0.13}] $y2
rect psd 0.15 0.3 0.75 0.8
rect psc 0.22 0.47 0.68 0.63
set drain [dict get $clamp right]
rect m1 [expr {$drain - 0.13}] $y1 [lindex $bottom_bus 0] $y2

# VDD_SWITCHED
# One Metal2 sheet over the drains and down past the gate bar to a Via1
# field on the bottom bus. About 100 cuts on the drains and 58 in the field
# keep the path under 0.6 ohm, because a cut is 20 ohm.
rect m1 {*}$bottom_bus
set last_drain [expr {$first_contact + ($header_fingers - 1) * $finger_pitch}]
rect m2 [expr {$first_contact + $finger_pitch - 0.2}] $strip_bottom [expr {$last_drain + 0.2}] $strip_top
lassign $bottom_bus x1 y1 x2 y2
rect m2 [expr {$x1 + 0.2}] [expr {$y1 + 0.15}] [expr {$last_drain + 0.2}] $strip_bottom
rect via1 [expr {$x1 + 0.3}] [expr {$y1 + 0.25}] [expr {$last_drain + 0.1}] [expr {$y2 - 0.25}]

# PORTS
pin vdd m1 [expr {$header_x - 7.2}] $bus_bottom [expr {$header_x + 7.2}] $bus_top
pin vdd_switched m1 {*}$bottom_bus
pin off m1 $left_edge [lindex $gate_bar 1] 0.5 [lindex $gate_bar 3]
pin vss m1 $left_edge [lindex $vss_pad 1] 0.5 [lindex $vss_pad 3]

# OUTPUT
write_layout supply_switch
quit -noprompt
