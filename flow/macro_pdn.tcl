set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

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
# 41 rows tall, just over the two macros' 153.73 um, and 571 sites wide: a
# logic strip of 100.8 um, a gap of 9.6 um for the routes to the macros'
# left-edge pins, and the macros' 163.4 um.
set site_width 0.48
set row_height 3.78
set margin_x [expr {37 * $site_width}]
set margin_y [expr {5 * $row_height}]
set core_x [expr {$margin_x + 571 * $site_width}]
set core_y [expr {$margin_y + 41 * $row_height}]
initialize_floorplan -site CoreSite \
    -die_area [list 0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]] \
    -core_area [list $margin_x $margin_y $core_x $core_y]

# MACROS
set macro_x [expr {$margin_x + 230 * $site_width}]
set macro_height 76.865
place_inst -name ring_a -location [list $macro_x $margin_y] -orientation R0 -status FIRM
place_inst -name ring_b -location [list $macro_x [expr {$margin_y + $macro_height}]] \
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

# CUTS ON THE BARS
# TopVia2 cuts of the supply nets' special wires that lie within each macro's
# supply pin, counted cut by cut from each via's own shapes.
proc via_boxes {sbox} {
    set via [$sbox getTechVia]
    if {$via eq "NULL"} {
        set via [$sbox getBlockVia]
    }
    return [$via getBoxes]
}

proc bar_cuts {net pin_box} {
    set cuts 0
    set rows {}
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
                lappend rows $y
            }
        }
    }
    return [list $cuts $rows]
}

# Via heights are printed from the macro's bottom edge.
set units [$block getDbUnitsPerMicron]
set unconnected 0
puts "macro_pdn: instance pin net vias TopVia2_cuts via_y_in_macro_um"
foreach name {ring_a ring_b} {
    set inst [$block findInst $name]
    set bottom [[$inst getBBox] yMin]
    foreach pin {vdd vss} {
        set net [[$inst findITerm $pin] getNet]
        if {$net eq "NULL"} {
            puts "macro_pdn: $name $pin none 0 0 -"
            incr unconnected
            continue
        }
        lassign [bar_cuts $net [[$inst findITerm $pin] getBBox]] cuts rows
        set heights {}
        foreach y $rows {
            lappend heights [format "%.3f" [expr {double($y - $bottom) / $units}]]
        }
        puts "macro_pdn: $name $pin [$net getName] [llength $rows] $cuts [join $heights ,]"
        if {$cuts == 0} {
            incr unconnected
        }
    }
}

# GRID CHECK
foreach net {VDD VSS} {
    check_power_grid -net $net
    puts "macro_pdn: check_power_grid -net $net passed"
}

write_def macro_pdn.def

if {$unconnected > 0} {
    utl::error PDN 9002 "$unconnected macro supply pins have no TopVia2 cut from the grid."
}
puts "macro_pdn: every macro supply pin has TopVia2 cuts from the grid"
