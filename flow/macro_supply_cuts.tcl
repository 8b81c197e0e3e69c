# Sourced after pdngen, once flow/pdn.tcl has set analog_macros. A stripe
# that crosses a bar too near the macro's edge takes no cut, pdngen only warns
# (PDN-0110) and check_power_grid still passes, so a pin without a cut stops
# the run here.

proc via_boxes {sbox} {
    set via [$sbox getTechVia]
    if {$via eq "NULL"} {
        set via [$sbox getBlockVia]
    }
    return [$via getBoxes]
}

# TopVia2 cuts of a net's special wires whose centers lie within the pin,
# and the heights of the vias that hold them
proc bar_cuts {net pin_box} {
    set cuts 0
    set heights {}
    foreach swire [$net getSWires] {
        foreach sbox [$swire getWires] {
            if {![$sbox isVia]} {
                continue
            }
            lassign [$sbox getViaXY] x y
            set found 0
            foreach box [via_boxes $sbox] {
                set layer [$box getTechLayer]
                if {$layer eq "NULL" || [$layer getName] ne "TopVia2"} {
                    continue
                }
                set cut_x [expr {$x + ([$box xMin] + [$box xMax]) / 2}]
                set cut_y [expr {$y + ([$box yMin] + [$box yMax]) / 2}]
                if {$cut_x > [$pin_box xMin] && $cut_x < [$pin_box xMax] \
                        && $cut_y > [$pin_box yMin] && $cut_y < [$pin_box yMax]} {
                    incr cuts
                    set found 1
                }
            }
            if {$found} {
                lappend heights $y
            }
        }
    }
    return [list $cuts $heights]
}

# CUTS ON THE BARS
# Via heights are printed from the macro's bottom edge.
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set uncut {}
puts [format "%-10s %-4s %-4s %5s %13s  %s" instance pin net vias "TopVia2 cuts" "via heights (um)"]
foreach inst [$block getInsts] {
    if {[lsearch -exact $::analog_macros [[$inst getMaster] getName]] < 0} {
        continue
    }
    set bottom [[$inst getBBox] yMin]
    foreach iterm [$inst getITerms] {
        set type [[$iterm getMTerm] getSigType]
        if {$type ne "POWER" && $type ne "GROUND"} {
            continue
        }
        set pin [[$iterm getMTerm] getName]
        set net [$iterm getNet]
        set cuts 0
        set heights {}
        if {$net ne "NULL"} {
            lassign [bar_cuts $net [$iterm getBBox]] cuts rows
            foreach y $rows {
                lappend heights [format "%.3f" [expr {double($y - $bottom) / $units}]]
            }
        }
        set net_name [expr {$net eq "NULL" ? "none" : [$net getName]}]
        puts [format "%-10s %-4s %-4s %5d %13d  %s" [$inst getName] $pin $net_name \
            [llength $heights] $cuts [join $heights {, }]]
        if {$cuts == 0} {
            lappend uncut [$inst getName]/$pin
        }
    }
}
if {[llength $uncut] > 0} {
    utl::error PDN 9002 "Macro supply pins with no TopVia2 cut from the grid: [join $uncut {, }]."
}
puts "Every macro supply pin has TopVia2 cuts from the grid."
