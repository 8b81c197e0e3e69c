# Run by make layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/divider.tcl
# Writes divider.gds into the current folder. All dimensions are in um.

# DEVICE SIZES
# Must equal analog/divider.sp: type, width, length.
array set size {
    XPE {pmos 0.3 0.13}   XNE {nmos 0.15 0.13}
    XPG1 {pmos 0.4 0.13}  XPG2 {pmos 0.3 0.13}  XNG1 {nmos 0.4 0.13}  XNG2 {nmos 0.4 0.13}
    XPC {pmos 0.8 0.2}    XNC {nmos 0.4 0.13}
    XPA1 {pmos 0.4 0.13}  XPA2 {pmos 0.4 0.13}  XNA1 {nmos 0.2 0.13}  XPA3 {pmos 0.4 0.13}
    XNA2 {nmos 0.4 0.13}  XNA3 {nmos 0.4 0.13}  XPA4 {pmos 0.5 0.2}   XNA4 {nmos 0.3 0.13}
    XNA5 {nmos 0.3 0.13}  XNRA {nmos 0.15 0.13}
    XPBA1 {pmos 0.3 0.13} XNBA1 {nmos 0.15 0.13} XPBA2 {pmos 0.6 0.2} XNBA2 {nmos 0.3 0.13}
    XPB1 {pmos 0.4 0.13}  XPB2 {pmos 0.4 0.13}  XNB1 {nmos 0.2 0.13}  XPB3 {pmos 0.4 0.13}
    XNB2 {nmos 0.4 0.13}  XNB3 {nmos 0.4 0.13}  XPB4 {pmos 0.5 0.2}   XNB4 {nmos 0.3 0.13}
    XNB5 {nmos 0.3 0.13}  XNRB {nmos 0.15 0.13}
    XPO1 {pmos 0.3 0.13}  XNO1 {nmos 0.15 0.13} XPO2 {pmos 0.6 0.2}   XNO2 {nmos 0.3 0.13}
}

# FLOORPLAN
# One row of columns, each a PMOS over an NMOS on one gate line. The clock
# gate sits at the right under the core's tap, so that clk drops straight in
# when the divider shares the core's x origin; the signal runs right to left
# towards en and clk_div at the left edge.
set left_edge -2.2
set clock_x 33.26
set clock_column 18
set pitch 1.4

# Rows from the bottom up. Every NMOS is top-aligned and every PMOS
# bottom-aligned, so that all gate contacts face the channel between them.
set vss_rail {0.0 0.6}
set enable_y 0.3
set n_top 1.3
set inverse_y 1.15
set track {2.05 2.6 3.15}
set p_bottom 4.0
set clock_line_y 4.3
set vdd_rail {5.1 5.7}
set well {3.65 6.0}
set top_edge [lindex $well 1]

# PRIMITIVES
set device_prefix divider
source [file join [file dirname [info script]] primitives.tcl]

proc column_x {k} {
    global clock_x clock_column pitch
    return [expr {$clock_x + ($k - $clock_column) * $pitch}]
}

proc place_device {name k} {
    global size dev n_top p_bottom
    lassign $size($name) type w l
    set shift [expr {$w < 0.3 ? 0.03 : 0.0}]
    set x [expr {[column_x $k] - 0.34 - $shift - $l / 2.0}]
    if {$type eq "nmos"} {
        set dev($name) [device nmos $w $l top $x [expr {$n_top - max($w, 0.3)}]]
    } else {
        set dev($name) [device pmos $w $l bottom $x $p_bottom]
    }
    dict set dev($name) type $type
}

proc rail_y {name} {
    global dev vss_rail vdd_rail
    set span [expr {[dict get $dev($name) type] eq "nmos" ? $vss_rail : $vdd_rail}]
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

proc to_rail {name side} {
    global dev
    strip_to $dev($name) $side [rail_y $name]
}

# Link column beside the gate contact, clear of a via pad on the gate.
proc link_span {name side} {
    global dev
    set gate [dict get $dev($name) gate]
    if {$side eq "right"} {
        return [list [expr {$gate + 0.33}] [expr {$gate + 0.59}]]
    }
    return [list [expr {$gate - 0.59}] [expr {$gate - 0.33}]]
}

proc link_x {name side} {
    lassign [link_span $name $side] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

# Contact to its link column along the device's channel-side edge; returns
# the jog's y nearest the channel.
proc jog {name side} {
    global dev
    set contact [dict get $dev($name) $side]
    lassign [dict get $dev($name) strip] y1 y2
    lassign [link_span $name $side] x1 x2
    if {[dict get $dev($name) type] eq "nmos"} {
        set y1 [expr {max($y1, $y2 - 0.26)}]
        set edge $y1
    } else {
        set y2 [expr {min($y2, $y1 + 0.26)}]
        set edge $y2
    }
    rect m1 [expr {min($x1, $contact - 0.13)}] $y1 [expr {max($x2, $contact + 0.13)}] $y2
    return $edge
}

# Drain or source into the channel, down to a track.
proc link {name side y} {
    set edge [jog $name $side]
    lassign [link_span $name $side] x1 x2
    rect m1 $x1 $edge $x2 $y
}

# Joined drains of a PMOS and an NMOS on one column.
proc drain_column {pname nname side} {
    set low [jog $nname $side]
    set high [jog $pname $side]
    lassign [link_span $nname $side] x1 x2
    rect m1 $x1 $low $x2 $high
}

proc gate_column {pname nname} {
    global dev
    set gate [dict get $dev($nname) gate]
    rect m1 [expr {$gate - 0.13}] [lindex [dict get $dev($nname) head] 0] \
        [expr {$gate + 0.13}] [lindex [dict get $dev($pname) head] 1]
}

# NMOS gate alone, up to a track.
proc gate_up {name y} {
    global dev
    set gate [dict get $dev($name) gate]
    rect m1 [expr {$gate - 0.13}] [lindex [dict get $dev($name) head] 0] [expr {$gate + 0.13}] $y
}

proc gate_x {name} {
    global dev
    return [dict get $dev($name) gate]
}

# A via on a gate contact sits 0.04 um off its centre, away from the device,
# so that its pad keeps 0.18 um from the device's own S/D contacts.
proc head_y {name} {
    global dev
    lassign [dict get $dev($name) head] y1 y2
    set away [expr {[dict get $dev($name) type] eq "nmos" ? 0.04 : -0.04}]
    return [expr {($y1 + $y2) / 2.0 + $away}]
}

# Shared node of two neighbours in a row.
proc bar {left right} {
    global dev
    lassign [dict get $dev($left) strip] a1 a2
    lassign [dict get $dev($right) strip] b1 b2
    rect m1 [expr {[dict get $dev($left) right] - 0.13}] [expr {max($a1, $b1)}] \
        [expr {[dict get $dev($right) left] + 0.13}] [expr {min($a2, $b2)}]
}

proc via {x y} {
    via_stack $x $y 1 2 {2}
}

proc wire1 {y x1 x2} {
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc wire2 {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc net_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# An inverter with its drains on the left.
proc left_inverter {pname nname} {
    gate_column $pname $nname
    drain_column $pname $nname left
    to_rail $pname right
    to_rail $nname right
}

# A TSPC stage in six columns from $k: clear, feedback, clocked, output,
# evaluate and precharge. The output leaves on the left to the gate of
# column $k - 1.
proc tspc_stage {k stage} {
    global track dev clock_line_y inverse_y
    lassign $track low middle high
    set P1 XP${stage}1
    set P2 XP${stage}2
    set P3 XP${stage}3
    set P4 XP${stage}4
    set N1 XN${stage}1
    set N2 XN${stage}2
    set N3 XN${stage}3
    set N4 XN${stage}4
    set N5 XN${stage}5
    set NR XNR${stage}
    set x [string tolower x$stage]
    set y [string tolower y$stage]
    set q [string tolower q$stage]

    place_device $NR $k
    place_device $P1 [expr {$k + 1}]
    place_device $N1 [expr {$k + 1}]
    place_device $P2 [expr {$k + 2}]
    place_device $N4 [expr {$k + 2}]
    place_device $P4 [expr {$k + 3}]
    place_device $N5 [expr {$k + 3}]
    place_device $N2 [expr {$k + 4}]
    place_device $P3 [expr {$k + 5}]
    place_device $N3 [expr {$k + 5}]

    # supplies and series nodes
    to_rail $NR left
    to_rail $P1 left
    to_rail $N1 left
    to_rail $P4 right
    to_rail $N5 right
    to_rail $P3 right
    to_rail $N3 right
    bar $P1 $P2
    bar $N4 $N5
    bar $N2 $N3

    # clear, gate from the enable inverse below the row
    set gate [gate_x $NR]
    set head [head_y $NR]
    via $gate $head
    rect m2 [expr {$gate - 0.25}] [expr {$inverse_y - 0.15}] [expr {$gate + 0.25}] $head

    # q on the middle track
    link $NR right $middle
    gate_column $P1 $N1
    link $N4 left $middle
    via [link_x $N4 left] $middle
    link $P4 left $middle
    via [link_x $P4 left] $middle
    wire1 $middle [expr {[column_x [expr {$k - 1}]] - 0.13}] [lindex [link_span $N4 left] 1]
    wire2 $middle [expr {[link_x $N4 left] - 0.25}] [expr {[link_x $P4 left] + 0.25}]
    net_label $q m1 [gate_x $P1] $middle

    # x on the low track
    link $N1 right $low
    via [link_x $N1 right] $low
    link $P2 right $low
    via [link_x $P2 right] $low
    gate_up $N2 $low
    via [gate_x $N2] $low
    wire2 $low [expr {[link_x $N1 right] - 0.25}] [expr {[gate_x $N2] + 0.25}]
    net_label $x m2 [gate_x $P2] $low

    # y on the high track
    gate_column $P4 $N5
    link $N2 left $high
    link $P3 left $high
    wire1 $high [gate_x $P4] [lindex [link_span $P3 left] 1]
    net_label $y m1 [expr {([gate_x $P4] + [gate_x $N2]) / 2.0}] $high

    # clock from the line over the PMOS row
    foreach pname [list $P2 $P3] nname [list $N4 $N3] {
        gate_column $pname $nname
        set gate [gate_x $pname]
        set head [head_y $pname]
        via_stack $gate $head 1 2
        rect m2 [expr {$gate - 0.15}] $head [expr {$gate + 0.15}] [expr {$clock_line_y + 0.15}]
    }

    # series nodes
    net_label [string tolower p$stage] m1 [expr {([dict get $dev($P1) right] + [dict get $dev($P2) left]) / 2.0}] \
        [expr {[lindex [dict get $dev($P1) strip] 0] + 0.1}]
    net_label [string tolower t$stage] m1 [expr {([dict get $dev($N4) right] + [dict get $dev($N5) left]) / 2.0}] \
        [expr {[lindex [dict get $dev($N4) strip] 1] - 0.1}]
    net_label [string tolower s$stage] m1 [expr {([dict get $dev($N2) right] + [dict get $dev($N3) left]) / 2.0}] \
        [expr {[lindex [dict get $dev($N2) strip] 1] - 0.1}]
}

# LAYOUT
load divider
lassign $track low middle high
set right_edge [expr {[column_x 20] + 1.4}]
set enable_x [expr {[column_x 20] + 0.9}]

# RAILS AND WELL
rect nwell $left_edge [lindex $well 0] $right_edge [lindex $well 1]
foreach {span tie} [list $vss_rail ps $vdd_rail ns] {
    lassign $span y1 y2
    rect m1 $left_edge $y1 $right_edge $y2
    rect ${tie}d [expr {$left_edge + 0.3}] [expr {$y1 + 0.05}] [expr {$right_edge - 0.3}] [expr {$y2 - 0.05}]
    set middle_y [expr {($y1 + $y2) / 2.0}]
    rect ${tie}c [expr {$left_edge + 0.37}] [expr {$middle_y - 0.08}] [expr {$right_edge - 0.37}] [expr {$middle_y + 0.08}]
}

# OUTPUT BUFFER
place_device XPO2 1
place_device XNO2 1
place_device XPO1 2
place_device XNO1 2
left_inverter XPO2 XNO2
left_inverter XPO1 XNO1
wire1 $middle [gate_x XPO2] [lindex [link_span XPO1 left] 1]
via [link_x XPO2 left] $low
wire2 $low $left_edge [expr {[link_x XPO2 left] + 0.25}]
net_label qbn m1 [gate_x XPO2] $middle

# STAGE B
tspc_stage 3 B

# STAGE A OUTPUT BUFFER
place_device XPBA2 9
place_device XNBA2 9
place_device XPBA1 10
place_device XNBA1 10
left_inverter XPBA2 XNBA2
left_inverter XPBA1 XNBA1
wire1 $middle [gate_x XPBA2] [lindex [link_span XPBA1 left] 1]
net_label qan m1 [gate_x XPBA2] $middle
set contact [dict get $dev(XPBA2) left]
via $contact $clock_line_y
wire2 $clock_line_y [expr {[gate_x XPB2] - 0.15}] [expr {$contact + 0.25}]
net_label ck2 m2 [gate_x XPB3] $clock_line_y

# STAGE A
tspc_stage 11 A

# CLOCK GATE
place_device XPC 17
place_device XNC 17
place_device XPG1 18
place_device XNG1 18
place_device XPG2 19
place_device XNG2 19
left_inverter XPC XNC
set contact [dict get $dev(XPC) left]
via $contact $clock_line_y
wire2 $clock_line_y [expr {[gate_x XPA2] - 0.15}] [expr {$contact + 0.25}]
net_label ck1 m2 [gate_x XPA3] $clock_line_y

gate_column XPG1 XNG1
drain_column XPG1 XNG1 left
to_rail XPG1 right
bar XNG1 XNG2
gate_column XPG2 XNG2
to_rail XPG2 left
link XPG2 right $low
to_rail XNG2 right
wire1 $middle [gate_x XPC] [lindex [link_span XPG1 left] 1]
via [link_x XPG1 left] $low
via [link_x XPG2 right] $low
wire2 $low [expr {[link_x XPG1 left] - 0.25}] [expr {[link_x XPG2 right] + 0.25}]
net_label ckb m2 [gate_x XPG1] $low
net_label gs m1 [expr {([dict get $dev(XNG1) right] + [dict get $dev(XNG2) left]) / 2.0}] \
    [expr {[lindex [dict get $dev(XNG1) strip] 1] - 0.1}]

# clk from the top edge
set gate [gate_x XPG1]
set head [head_y XPG1]
via_stack $gate $head 1 2
rect m2 [expr {$gate - 0.15}] $head [expr {$gate + 0.15}] $top_edge

# ENABLE INVERSE
place_device XPE 20
place_device XNE 20
left_inverter XPE XNE
set contact [link_x XNE left]
via $contact $inverse_y
wire2 $inverse_y [expr {[gate_x XNRB] - 0.25}] [expr {$contact + 0.25}]
net_label enb m2 [gate_x XNRA] $inverse_y

# en under the row, up at the right end to both gates
wire2 $enable_y $left_edge [expr {$enable_x + 0.15}]
rect m2 [expr {$enable_x - 0.15}] $enable_y [expr {$enable_x + 0.15}] $middle
via [gate_x XPG2] $middle
via [gate_x XPE] $middle
wire2 $middle [expr {[gate_x XPG2] - 0.25}] [expr {$enable_x + 0.15}]

# PORTS
set pin_right [expr {$left_edge + 0.6}]
pin clk m2 [expr {$gate - 0.15}] [expr {$top_edge - 0.3}] [expr {$gate + 0.15}] $top_edge
pin en m2 $left_edge [expr {$enable_y - 0.15}] $pin_right [expr {$enable_y + 0.15}]
pin clk_div m2 $left_edge [expr {$low - 0.15}] $pin_right [expr {$low + 0.15}]
pin vdd m1 $left_edge [lindex $vdd_rail 0] $pin_right [lindex $vdd_rail 1]
pin vss m1 $left_edge [lindex $vss_rail 0] $pin_right [lindex $vss_rail 1]

# OUTPUT
write_layout divider
quit -noprompt
