# Run by make layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/ring_core.tcl
# Writes ring_core.gds into the current folder. All dimensions are in um.

# DEVICE SIZES
# Must equal analog/ring.sp, analog/tap_buffer.sp and analog/trim_array.sp.
set ring_wp 1.7
set ring_lp 0.28
set ring_wn 0.75
set ring_ln 0.56
set nand_wn 0.83
set nand_ln 0.56
set nand_wne 2.0
set nand_lne 0.13
set nand_wpe 0.3
set nand_lpe 0.13
set tap1_wp 0.4
set tap1_lp 0.2
set tap1_wn 0.3
set tap1_ln 0.13
set tap2_wp 0.6
set tap2_lp 0.2
set tap2_wn 0.3
set tap2_ln 0.13
set switch_w 0.3
set switch_l 0.13

# FLOORPLAN
# Slice k holds ring stage order($k-1); slices 0 and 8 are dummies.
set order {0 6 1 5 2 4 3}
set slice_pitch 8.6
set slices 9
# Plates of neighbouring rows sit 1 um apart, so that a sub-unit's worth hardly
# depends on its neighbours' states or on the edge dummies (doc/layout.rst).
set row_pitch 3.35
set core_left -2.2
set core_right [expr {$slices * $slice_pitch + 1.4}]

# Stage rows, from the array down. Rows below the ring's PMOS follow the
# device widths; gate contacts need 1 um between a PMOS and its NMOS.
set exit_via_y [expr {-$row_pitch - 1.0}]
set track_y {-5.2 -5.9 -6.6 -7.3}
set ring_rail {-8.3 -7.7}
set ring_p_top -8.6
set ring_p_bottom [expr {$ring_p_top - $ring_wp}]
set ring_well [list [expr {$ring_p_bottom - 0.35}] -7.4]
set ring_n_top [expr {$ring_p_bottom - 1.0}]
set nand_n_bottom [expr {$ring_n_top - $nand_wn}]
set stack_y [list [expr {$nand_n_bottom - 0.6}] [expr {$nand_n_bottom - 0.34}]]
set ring_n_low [expr {$ring_n_top - max($ring_wn, $nand_wn, $nand_wne)}]
set vss_rail [list [expr {$ring_n_low - 0.9}] [expr {$ring_n_low - 0.3}]]
set tap_well_top [expr {[lindex $vss_rail 0] - 0.45}]
set vdd_rail [list [expr {$tap_well_top - 0.95}] [expr {$tap_well_top - 0.35}]]
set tap_p_top [expr {[lindex $vdd_rail 0] - 0.3}]
set tap_p_low [expr {$tap_p_top - max($tap1_wp, $tap2_wp)}]
set tap_well [list [expr {$tap_p_low - 0.35}] $tap_well_top]
set tap_n_bottom [expr {$tap_p_low - 0.95 - max($tap1_wn, $tap2_wn)}]
set vss2_rail [list [expr {$tap_n_bottom - 0.95}] [expr {$tap_n_bottom - 0.35}]]
set core_bottom [expr {[lindex $vss2_rail 0] - 0.5}]
set array_bottom [expr {-$row_pitch - 1.32}]
set array_top [expr {9 * $row_pitch + 2.345 + 1.32}]
set top_rail [list [expr {$array_top + 0.5}] [expr {$array_top + 0.9}]]
set bus_bottom [expr {$array_top + 1.4}]
set bus_pitch 0.6
set lines {c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14}

# Stage columns inside a slice
set ring_gate_x 3.4
set tap1_gate_x 5.035
set tap2_gate_x 7.0
set enable_gate_x 5.4

# Array columns inside a slice: plate, MIM, via4 tab, switch and ground stripe
# for column A; column B is the mirror image about the slice centre.
set mirror_x 6.94
set plate_a {1.0 3.34}
set mim_a {1.6 2.74}
set strap {1.35 5.59}
set stack_a 0.68
set switch_a 0.53
set stripe_a {1.6 2.0}
set tap_diff_a {1.65 1.95}
set stub_x {6.75 7.25 7.75 8.25 8.75}

# PRIMITIVES
set device_prefix ring_core
source [file join [file dirname [info script]] primitives.tcl]

# TRIM ARRAY CELLS
# Local x of a column-A feature at slice $k, mirrored for column B.
proc column_x {k column x} {
    global slice_pitch mirror_x
    if {$column eq "b"} {
        set x [expr {$mirror_x - $x}]
    }
    return [expr {$k * $slice_pitch + $x}]
}

proc column_rect {layer k column x1 y1 x2 y2} {
    rect $layer [column_x $k $column $x1] $y1 [column_x $k $column $x2] $y2
}

# MIM with its Metal5 plate; extra plate below (-) or above (+) the row.
proc plate {k column row {extend 0}} {
    global row_pitch plate_a mim_a
    set y0 [expr {$row * $row_pitch}]
    set bottom $y0
    set top [expr {$y0 + 2.345}]
    if {$extend < 0} {set bottom [expr {$y0 + $extend}]}
    if {$extend > 0} {set top [expr {$y0 + 2.345 + $extend}]}
    column_rect m5 $k $column [lindex $plate_a 0] $bottom [lindex $plate_a 1] $top
    column_rect mimcap $k $column [lindex $mim_a 0] [expr {$y0 + 0.6}] [lindex $mim_a 1] [expr {$y0 + 1.745}]
    column_rect mimcc $k $column [lindex $mim_a 0] [expr {$y0 + 0.6}] [lindex $mim_a 1] [expr {$y0 + 1.745}]
}

# Plate tab with the via stack that drops the bottom plate to Metal1.
proc plate_drop {k column row} {
    global row_pitch stack_a plate_a
    set y0 [expr {$row * $row_pitch}]
    set x [column_x $k $column $stack_a]
    column_rect m5 $k $column [expr {$stack_a - 0.15}] [expr {$y0 + 1.1}] [lindex $plate_a 0] [expr {$y0 + 1.4}]
    via_stack $x [expr {$y0 + 1.25}] 1 5
    return $x
}

# Switched sub-unit. Returns the gate pad, which reaches Metal3.
proc trim_unit {k column row} {
    global row_pitch switch_w switch_l switch_a stack_a stripe_a
    set y0 [expr {$row * $row_pitch}]
    plate $k $column $row
    set drain [plate_drop $k $column $row]

    # switch, drain under the tab
    if {$column eq "a"} {
        set left [column_x $k a $switch_a]
    } else {
        set left [expr {[column_x $k b $switch_a] - 0.68 - $switch_l}]
    }
    set dev [device nmos $switch_w $switch_l bottom $left [expr {$y0 + 0.45}]]
    set source [expr {$column eq "a" ? [dict get $dev right] : [dict get $dev left]}]
    rect m1 [expr {$drain - 0.13}] [expr {$y0 + 0.52}] [expr {$drain + 0.13}] [expr {$y0 + 1.4}]
    rect m1 [expr {$source - 0.13}] [expr {$y0 + 0.52}] \
        [column_x $k $column [expr {[lindex $stripe_a 0] + 0.05}]] [expr {$y0 + 0.68}]

    set gate [dict get $dev gate]
    via_stack $gate [expr {$y0 + 0.15}] 1 3
    return [list $gate [expr {$y0 + 0.15}]]
}

# Bottom plate of a dummy sub-unit to the ground stripe.
proc ground_drop {k column row} {
    global row_pitch stripe_a
    set y0 [expr {$row * $row_pitch}]
    set x [plate_drop $k $column $row]
    rect m1 $x [expr {$y0 + 1.1}] [column_x $k $column [expr {[lindex $stripe_a 0] + 0.05}]] [expr {$y0 + 1.4}]
}

# Edge dummy whose plate meets the strap through TopVia1, so both plates
# sit on the strap's net and LVS drops it.
proc landing_unit {k column row} {
    global row_pitch mim_a
    set y0 [expr {$row * $row_pitch}]
    set centre [column_x $k $column [expr {([lindex $mim_a 0] + [lindex $mim_a 1]) / 2.0}]]
    if {$row < 0} {
        plate $k $column $row -1.32
        square via5 $centre [expr {$y0 + 0.6 - 1.2 - 0.31}] 0.31
    } else {
        plate $k $column $row 1.32
        square via5 $centre [expr {$y0 + 1.745 + 1.2 + 0.31}] 0.31
    }
}

# A rail on Metal1 across the core with its substrate or well tie under it.
proc rail {span tie} {
    global core_left core_right
    lassign $span y1 y2
    set left [expr {$core_left + 0.3}]
    set right [expr {$core_right - 0.3}]
    rect m1 $core_left $y1 $core_right $y2
    rect ${tie}d $left [expr {$y1 + 0.05}] $right [expr {$y2 - 0.05}]
    set middle [expr {($y1 + $y2) / 2.0}]
    rect ${tie}c [expr {$left + 0.07}] [expr {$middle - 0.08}] [expr {$right - 0.07}] [expr {$middle + 0.08}]
}

# LAYOUT
load ring_core

# RAILS AND WELLS
rect nwell $core_left [lindex $ring_well 0] $core_right [lindex $ring_well 1]
rect nwell $core_left [lindex $tap_well 0] $core_right [lindex $tap_well 1]
rail $ring_rail ns
rail $vss_rail ps
rail $vdd_rail ns
rail $vss2_rail ps
rect m1 $core_left [lindex $top_rail 0] $core_right [lindex $top_rail 1]

set ring_rail_y [expr {[lindex $ring_rail 0] + 0.3}]
set vss_rail_y [expr {[lindex $vss_rail 1] - 0.3}]
set vdd_rail_y [expr {[lindex $vdd_rail 0] + 0.3}]
set vss2_rail_y [expr {[lindex $vss2_rail 1] - 0.3}]

# RING STAGES
# Slice k holds stage [lindex $order k-1]; its input pad and output pad are
# kept per node for the channel.
set n_bottom [expr {$ring_n_top - $ring_wn}]
foreach k {1 2 3 4 5 6 7} {
    set stage [lindex $order [expr {$k - 1}]]
    set x [expr {$k * $slice_pitch}]
    if {$stage == 0} {
        set pads [inverter $ring_p_top $ring_wp $ring_lp $nand_n_bottom $nand_wn $nand_ln \
            [expr {$x + $ring_gate_x}] $ring_rail_y ""]
    } else {
        set pads [inverter $ring_p_top $ring_wp $ring_lp $n_bottom $ring_wn $ring_ln \
            [expr {$x + $ring_gate_x}] $ring_rail_y $vss_rail_y]
    }
    set input($stage) [dict get $pads in]
    set output($stage) [dict get $pads out]
    if {$stage == 0} {
        set nand_n [dict get $pads n]
        set nand_p [dict get $pads p]
    }
}

# NAND ENABLE DEVICES
# Enable PMOS beside the signal PMOS, drain on n0. Enable NMOS under the
# signal NMOS through the stack node, source on ground.
set x [expr {$slice_pitch + $enable_gate_x}]
set enable_p [device pmos $nand_wpe $nand_lpe bottom [expr {$x - 0.34 - $nand_lpe / 2.0}] $ring_p_bottom]
set enable_n [device nmos $nand_wne $nand_lne top [expr {$x - 0.34 - $nand_lne / 2.0}] [expr {$ring_n_top - $nand_wne}]]
strip_to $enable_p right $ring_rail_y
strip_to $enable_n right $vss_rail_y
set p_strip [dict get $enable_p strip]
rect m1 [expr {[lindex $output(0) 0] - 0.15}] [lindex $p_strip 0] [expr {[dict get $enable_p left] + 0.13}] \
    [expr {[lindex $p_strip 0] + 0.26}]
strip_to $enable_n left [lindex $stack_y 0]
strip_to $nand_n left [lindex $stack_y 0]
rect m1 [expr {[dict get $nand_n left] - 0.13}] [lindex $stack_y 0] [expr {[dict get $enable_n left] + 0.13}] \
    [lindex $stack_y 1]
rect m1 [expr {$x - 0.13}] [lindex [dict get $enable_n head] 0] [expr {$x + 0.13}] [lindex [dict get $enable_p head] 1]
set enable_pad [list [expr {$x + 1.0}] [lindex $input(0) 1]]
rect m1 $x [lindex [dict get $enable_n head] 0] [expr {[lindex $enable_pad 0] + 0.15}] \
    [lindex [dict get $enable_p head] 1]
via_stack {*}$enable_pad 1 3

# DUMMY STAGES
foreach k {0 8} {
    set gate [expr {$k * $slice_pitch + $ring_gate_x}]
    dummy_device pmos $ring_wp $ring_lp $gate $ring_rail_y $ring_p_top
    dummy_device nmos $ring_wn $ring_ln $gate $vss_rail_y $ring_n_top
}

# TAP BUFFER
# Every node drives a first and second stage; only node 1's second stage
# output leaves the core.
foreach k {1 2 3 4 5 6 7} {
    set stage [lindex $order [expr {$k - 1}]]
    set x [expr {$k * $slice_pitch}]
    set first [inverter $tap_p_top $tap1_wp $tap1_lp $tap_n_bottom $tap1_wn $tap1_ln \
        [expr {$x + $tap1_gate_x}] $vdd_rail_y $vss2_rail_y]
    set second [inverter $tap_p_top $tap2_wp $tap2_lp $tap_n_bottom $tap2_wn $tap2_ln \
        [expr {$x + $tap2_gate_x}] $vdd_rail_y $vss2_rail_y]

    # node down to the first stage
    lassign $output($stage) out_x out_y
    lassign [dict get $first in] in_x in_y
    rect m2 [expr {$out_x - 0.1}] $in_y [expr {$out_x + 0.1}] $out_y

    # first stage to second stage
    lassign [dict get $first out] from_x from_y
    lassign [dict get $second in] to_x to_y
    rect m2 [expr {$from_x - 0.15}] [expr {max($from_y, $to_y) - 0.25}] [expr {$to_x + 0.15}] \
        [expr {min($from_y, $to_y) + 0.25}]
    if {$stage == 1} {
        set tap_pad [dict get $second out]
    }
}

# NODE CHANNEL
# Each node runs from its stage's output to the next stage's input on one
# channel track; the output also climbs to its trim column's strap.
array set node_track {0 0 1 0 2 0 6 1 4 1 5 2 3 2}
foreach stage {0 1 2 3 4 5 6} {
    set next [expr {($stage + 1) % 7}]
    set y [lindex $track_y $node_track($stage)]
    lassign $output($stage) out_x out_y
    lassign $input($next) in_x in_y
    rect m2 $out_x [expr {$y - 0.15}] $in_x [expr {$y + 0.15}]

    rect m3 [expr {$out_x - 0.1}] $out_y [expr {$out_x + 0.1}] $exit_via_y
    via_stack $out_x $out_y 2 3
    via_stack $out_x $y 2 3
    via_stack $out_x $exit_via_y 3 5

    rect m3 [expr {$in_x - 0.1}] $in_y [expr {$in_x + 0.1}] $y
    via_stack $in_x $in_y 2 3
    via_stack $in_x $y 2 3
}

# enable input on the last track
set y [lindex $track_y 3]
lassign $enable_pad x enable_y
rect m2 $core_left [expr {$y - 0.15}] $x [expr {$y + 0.15}]
rect m3 [expr {$x - 0.1}] $enable_y [expr {$x + 0.1}] $y
via_stack $x $y 2 3

# tap output to the core's lower edge
lassign $tap_pad x y
rect m2 [expr {$x - 0.15}] $core_bottom [expr {$x + 0.15}] $y

# TRIM ARRAY
# Row 0 holds the node's two extra coarse sub-units, row 1 its fine units, and
# rows 2 to 8 coarse lines 0 to 6, two sub-units a row. Row 9 holds node 0's
# last fine unit. Rows -1 and 9 are otherwise edge dummies.
# An off sub-unit loads its node more when a neighbour's bottom plate is
# grounded. Coarse line k turns on beside line k-1, which is already on; the
# fine row sits beside line 0, which is on whenever the fine units turn off at
# a coarse boundary, so the two effects cancel and no boundary step reverses.
array set coarse_row {0 2 1 3 2 4 3 5 4 6 5 7 6 8}
set fine_row 1
set extra_row 0
foreach k {0 1 2 3 4 5 6 7 8} {
    set x [expr {$k * $slice_pitch}]

    # ground stripes, one a column
    foreach column {a b} {
        column_rect m1 $k $column [lindex $stripe_a 0] [expr {-$row_pitch}] [lindex $stripe_a 1] [lindex $top_rail 1]
        column_rect psd $k $column [lindex $tap_diff_a 0] [expr {-$row_pitch + 0.1}] [lindex $tap_diff_a 1] [lindex $top_rail 0]
        column_rect psc $k $column [expr {[lindex $tap_diff_a 0] + 0.07}] [expr {-$row_pitch + 0.2}] \
            [expr {[lindex $tap_diff_a 1] - 0.07}] [expr {[lindex $top_rail 0] - 0.1}]
    }

    # strap over both columns
    rect m6 [expr {$x + [lindex $strap 0]}] [expr {$array_bottom - 0.22}] [expr {$x + [lindex $strap 1]}] \
        [expr {$array_top + 0.22}]

    foreach column {a b} {
        landing_unit $k $column -1
        if {$k == 1 && $column eq "a"} {
            set gate_pad($k,$column,9) [trim_unit $k $column 9]
        } else {
            landing_unit $k $column 9
        }
        foreach row {0 1 2 3 4 5 6 7 8} {
            if {$k == 0 || $k == 8} {
                plate $k $column $row
            } else {
                set gate_pad($k,$column,$row) [trim_unit $k $column $row]
            }
        }

        # a dummy slice's strap and plates all sit on ground
        if {$k == 0 || $k == 8} {
            foreach row {-1 0 1 2 3 4 5 6 7 8 9} {
                ground_drop $k $column $row
            }
        }
    }
}

# THERMOMETER LINES
# The bus crosses every slice on Metal4 above the array. Coarse lines reach
# their rows along Metal3 row tracks, fed on Metal2 beside the array. The
# lines of the fine and extra rows and of row 9 drop to their switches on
# Metal2 stubs between slices, under the row tracks.
set bus_right [expr {8 * $slice_pitch}]
foreach line $lines {
    set index [lsearch $lines $line]
    set bus_y($line) [expr {$bus_bottom + $index * $bus_pitch}]
    rect m4 $core_left [expr {$bus_y($line) - 0.15}] $bus_right [expr {$bus_y($line) + 0.15}]
}

set last_gate [expr {7 * $slice_pitch + [column_x 0 b 0.935]}]
foreach coarse {0 1 2 3 4 5 6} {
    set line c$coarse
    set y [expr {$coarse_row($coarse) * $row_pitch + 0.15}]
    set feed [expr {2.3 + 0.55 * $coarse}]
    rect m3 [expr {$feed - 0.15}] [expr {$y - 0.1}] $last_gate [expr {$y + 0.1}]
    via_stack $feed $y 2 3
    rect m2 [expr {$feed - 0.1}] $y [expr {$feed + 0.1}] $bus_y($line)
    via_stack $feed $bus_y($line) 2 4 {4}
}

# Stub columns in the gap left of slice k: column B of slice k-1 uses the
# first two, column A of slice k the last three. The higher a row, the nearer
# its stub to the switch, so that no jog crosses a deeper stub.
proc stub {k column row line} {
    global stub_x slice_pitch gate_pad bus_y fine_row
    if {$column eq "b"} {
        set slot [expr {$row == $fine_row ? 0 : 1}]
        set x [expr {$k * $slice_pitch + [lindex $stub_x $slot]}]
    } else {
        set slot [expr {$row == 9 ? 4 : ($row == $fine_row ? 3 : 2)}]
        set x [expr {($k - 1) * $slice_pitch + [lindex $stub_x $slot]}]
    }
    lassign $gate_pad($k,$column,$row) gate y
    set reach [expr {$x > $gate ? $x + 0.1 : $x - 0.1}]
    rect m2 $gate [expr {$y - 0.1}] $reach [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $bus_y($line)
    via_stack $x $bus_y($line) 2 4 {4}
}

foreach k {1 2 3 4 5 6 7} {
    set node [lindex $order [expr {$k - 1}]]
    stub $k a $extra_row c[expr {($node + 6) % 7}]
    stub $k b $extra_row c$node
    stub $k a $fine_row f$node
    stub $k b $fine_row f[expr {$node + 7}]
}
stub 1 a 9 f14

# GROUND EDGES
# Metal3 columns at both ends join the ground rails and the array's top rail.
foreach x [list [expr {$core_left + 0.7}] [expr {$core_right - 0.7}]] {
    rect m3 [expr {$x - 0.15}] [expr {[lindex $vss2_rail 0] + 0.1}] [expr {$x + 0.15}] [expr {[lindex $top_rail 1] - 0.1}]
    foreach y [list [expr {[lindex $vss2_rail 0] + 0.3}] [expr {[lindex $vss_rail 0] + 0.3}] [expr {[lindex $top_rail 0] + 0.2}]] {
        via_stack $x $y 1 3
    }
}

# PORTS
set pin_right [expr {$core_left + 0.6}]
pin en m2 $core_left [expr {[lindex $track_y 3] - 0.15}] $pin_right [expr {[lindex $track_y 3] + 0.15}]
foreach line $lines {
    pin $line m4 $core_left [expr {$bus_y($line) - 0.15}] $pin_right [expr {$bus_y($line) + 0.15}]
}
lassign $tap_pad x y
pin tap m2 [expr {$x - 0.15}] $core_bottom [expr {$x + 0.15}] [expr {$core_bottom + 0.3}]
pin vdd m1 $core_left [lindex $vdd_rail 0] $pin_right [lindex $vdd_rail 1]
pin vdd_ring m1 $core_left [lindex $ring_rail 0] $pin_right [lindex $ring_rail 1]
pin vss m1 $core_left [lindex $vss_rail 0] $pin_right [lindex $vss_rail 1]

# OUTPUT
write_layout ring_core
quit -noprompt
