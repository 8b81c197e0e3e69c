# Run by make layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/supply_filter.tcl
# Writes supply_filter.gds into the current folder. All dimensions are in um.
# The y axis is the ring core's, so that the macro can place both on one row.

# DEVICE SIZES
# Must equal analog/supply_filter.sp.
set resistor_w 4
set resistor_l 0.5
set plate 29

# FLOORPLAN
# The pins and the resistor sit in a column on the left edge, the four plates
# in a 2 x 2 array to its right. Bottom plates abut, so the Metal5 of the
# array is one piece on vss.
set array_left 12.0
set array_bottom -14.4
set plate_pitch [expr {$plate + 1.2}]
set array_right [expr {$array_left + 2 * $plate_pitch}]
set array_top [expr {$array_bottom + 2 * $plate_pitch}]

set resistor_x 3.2
set resistor_y -6.0
set head_inner 0.345

# Metal1 straps, each meeting the left edge
set vdd_strap [list 0 [expr {$resistor_y + $head_inner}] 6.0 -3.0]
set ring_strap [list 0 -11.4 11.4 [expr {$resistor_y - $head_inner}]]
set vss_strap {0 -16.4 11.4 -12.0}

# Via fields from Metal1 up to the plates
set ring_field {6.4 -11.2 11.0 -6.6}
set vss_field {6.4 -16.2 11.0 -12.2}

# PRIMITIVES
set device_prefix supply_filter
source [file join [file dirname [info script]] primitives.tcl]

# LAYOUT
load supply_filter

# RESISTOR
# Without its guard ring: the ring's Metal1 would cut the heads off from the
# Metal1 straps, which carry the ring's whole current. The tap under vss ties
# the substrate instead.
box [expr {$resistor_x - $resistor_w / 2.0}]um [expr {$resistor_y - 0.68}]um \
    [expr {$resistor_x - $resistor_w / 2.0}]um [expr {$resistor_y - 0.68}]um
magic::gencell sg13g2::rppd ${device_prefix}_r1 w $resistor_w l $resistor_l bar 0 guard 0 vias 0

# PLATES
set index 0
foreach column {0 1} {
    foreach row {0 1} {
        incr index
        set x [expr {$array_left + $column * $plate_pitch}]
        set y [expr {$array_bottom + $row * $plate_pitch}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::cap_cmim ${device_prefix}_c$index w $plate l $plate
    }
}

# Each top plate lies inside its MIM. One TopMetal1 sheet over the whole
# array joins them with no TopMetal1 edge near a MIM edge (MIM.e).
rect m6 $array_left $array_bottom $array_right $array_top

# STRAPS
rect m1 {*}$vdd_strap
rect m1 {*}$ring_strap
rect m1 {*}$vss_strap

# substrate tap under vss
rect psd 0.5 -14.45 5.5 -13.95
rect psc 0.57 -14.28 5.43 -14.12

# vdd_ring up to TopMetal1
via_field $ring_field 1 5
lassign $ring_field x1 y1 x2 y2
rect via5 $x1 $y1 $x2 $y2
rect m6 [expr {$x1 - 0.5}] [expr {$y1 - 0.4}] [expr {$array_left + 1.0}] [expr {$y2 + 0.4}]

# vss up to the bottom plates
via_field $vss_field 1 5
lassign $vss_field x1 y1 x2 y2
rect m5 [expr {$x1 - 0.1}] [lindex $vss_strap 1] [expr {$array_left + 0.5}] -12.0

# PORTS
pin vdd m1 0 [lindex $vdd_strap 1] 1.0 [lindex $vdd_strap 3]
pin vdd_ring m1 0 [lindex $ring_strap 1] 1.0 [lindex $ring_strap 3]
pin vss m1 0 [lindex $vss_strap 1] 1.0 [lindex $vss_strap 3]

# OUTPUT
write_layout supply_filter
quit -noprompt
