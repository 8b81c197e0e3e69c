# All dimensions are in um. A script sets device_prefix before its first device,
# so that the device cells of different blocks keep apart when the macro reads
# their GDS together.

set device_count 0

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via of 0.2 um with 0.3 um pads on every metal from $from to $to. Metal2 to
# Metal4 pads are 0.5 um long to meet the minimum area.
# A pad listed in $across is laid along x instead.
proc via_stack {x y from to {across {}}} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set level $from} {$level <= $to} {incr level} {
        set long [expr {($level == 1 || $level == 5) ? 0.15 : 0.25}]
        if {$level in $across} {
            set half_x $long
            set half_y 0.15
        } else {
            set half_x 0.15
            set half_y $long
        }
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - $half_x}] [expr {$y - $half_y}] \
            [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    for {set level $from} {$level < $to} {incr level} {
        square [lindex $vias [expr {$level - 1}]] $x $y 0.1
    }
}

# A field of stacked vias from Metal $from to Metal $to, each metal 0.1 um
# beyond the cuts' area so that every cut keeps its endcap enclosure.
proc via_field {box from to} {
    lassign $box x1 y1 x2 y2
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] \
            [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Places a device by its diffusion's lower-left corner and returns its
# contact columns and the gate contact's row.
# Under 0.3 um the generator draws a dogbone: the contacts keep 0.3 um of
# diffusion, centred on the channel, and the gate and drain contact move
# 0.03 um to the right. The corner is then the dogbone's.
proc device {type w l head x y} {
    global device_count device_prefix
    incr device_count
    set height [expr {max($w, 0.3)}]
    set shift [expr {$w < 0.3 ? 0.03 : 0.0}]
    if {$type eq "nmos"} {
        set origin_x $x
        set origin_y [expr {$y - ($head eq "top" ? 0.18 - ($height - $w) / 2.0 : 0.37)}]
    } else {
        set origin_x [expr {$x - 0.31}]
        set origin_y [expr {$y - ($head eq "top" ? 0.31 : 0.37)}]
    }
    box ${origin_x}um ${origin_y}um ${origin_x}um ${origin_y}um
    magic::gencell sg13g2::sg13_lv_$type ${device_prefix}_d$device_count w $w l $l nf 1 \
        viasrc 0 viadrn 0 viagate 0 topc [expr {$head eq "top"}] botc [expr {$head eq "bottom"}]
    set gate [expr {$x + 0.34 + $shift + $l / 2.0}]
    set top [expr {$y + $height}]
    set half [expr {max(0.13, $l / 2.0 - 0.02)}]
    if {$head eq "top"} {
        set head_y [list [expr {$top + 0.14}] [expr {$top + 0.30}]]
    } else {
        set head_y [list [expr {$y - 0.30}] [expr {$y - 0.14}]]
    }
    return [dict create left [expr {$x + 0.15}] right [expr {$gate + $l / 2.0 + 0.19 + $shift}] \
        gate $gate half $half bottom $y top $top head $head_y \
        strip [list [expr {$y + 0.07}] [expr {$top - 0.07}]]]
}

# S/D strip of a device on one side, stretched to a row.
proc strip_to {dev side y} {
    set x [dict get $dev $side]
    lassign [dict get $dev strip] y1 y2
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y)}] [expr {$x + 0.13}] [expr {max($y2, $y)}]
}

# An inverter: PMOS over NMOS with gates on one column. Returns the input pad
# (left of the gate, on Metal2) and the output pad (right of the drains).
proc inverter {p_top wp lp n_bottom wn ln gate_x p_rail n_rail} {
    set p_bottom [expr {$p_top - $wp}]
    set p [device pmos $wp $lp bottom [expr {$gate_x - 0.34 - $lp / 2.0}] $p_bottom]
    set n [device nmos $wn $ln top [expr {$gate_x - 0.34 - $ln / 2.0}] $n_bottom]
    strip_to $p left $p_rail
    if {$n_rail ne ""} {
        strip_to $n left $n_rail
    }

    # gate column
    set n_head [dict get $n head]
    set p_head [dict get $p head]
    rect m1 [expr {$gate_x - 0.13}] [lindex $n_head 0] [expr {$gate_x + 0.13}] [lindex $p_head 1]
    set in_y [expr {([lindex $n_head 1] + [lindex $p_head 0]) / 2.0}]
    set in_x [expr {$gate_x - 1.0}]
    rect m1 [expr {$in_x - 0.15}] [lindex $n_head 0] $gate_x [lindex $p_head 1]
    via_stack $in_x $in_y 1 2

    # drain column, clear of both gate contacts
    set link [expr {$gate_x + max([dict get $p half], [dict get $n half]) + 0.18}]
    set n_strip [dict get $n strip]
    set p_strip [dict get $p strip]
    rect m1 $link [lindex $n_strip 1] [expr {$link + 0.26}] [lindex $p_strip 0]
    rect m1 [expr {[dict get $n right] - 0.13}] [expr {[lindex $n_strip 1] - 0.26}] \
        [expr {$link + 0.26}] [lindex $n_strip 1]
    rect m1 [expr {[dict get $p right] - 0.13}] [lindex $p_strip 0] \
        [expr {$link + 0.26}] [expr {[lindex $p_strip 0] + 0.26}]
    set out_x [expr {$link + 0.15}]
    via_stack $out_x $in_y 1 2
    return [dict create in [list $in_x $in_y] out [list $out_x $in_y] n $n p $p]
}

# Dummy device with every terminal on its rail; LVS drops it.
proc dummy_device {type w l gate_x rail_y edge} {
    set x [expr {$gate_x - 0.34 - $l / 2.0}]
    if {$type eq "pmos"} {
        set dev [device pmos $w $l bottom $x [expr {$edge - $w}]]
    } else {
        set dev [device nmos $w $l top $x [expr {$edge - $w}]]
    }
    strip_to $dev left $rail_y
    strip_to $dev right $rail_y
    lassign [dict get $dev head] y1 y2
    set tie [expr {$x - 0.45}]
    rect m1 $tie $y1 [expr {[dict get $dev gate] + [dict get $dev half]}] $y2
    rect m1 $tie [expr {min($y1, $rail_y)}] [expr {$tie + 0.26}] [expr {max($y2, $rail_y)}]
}

# Writes the top cell as NAME.gds. With LAYOUT_DRC set in the environment,
# Magic's own DRC runs first and prints its findings, as a quick look while
# drawing; the kit's KLayout deck is the one that signs off.
proc write_layout {name} {
    global env
    select top cell
    if {[info exists env(LAYOUT_DRC)]} {
        drc check
        drc catchup
        puts "drc [drc listall why]"
    }
    gds write $name.gds
}
