# GLOBAL CONNECTIONS
# Standard cells as in the platform's pdn.tcl
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}

# Analog macros
# Their supply pins are lowercase, which the platform's patterns miss.
add_global_connection -net {VDD} -pin_pattern {^vdd$} -power
add_global_connection -net {VSS} -pin_pattern {^vss$} -ground
global_connect

# MACRO SUPPLY CHECK
# Stop when a macro supply pin is on no net. pdngen only warns (PDN-0189) and
# builds the grid without it, check_power_grid does not see it, and write_cdl
# would give the pin a net of its own, so that LVS matches an unpowered macro.
set analog_macros {ring_monitor_analog ring_reference}
set floating {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[lsearch -exact $analog_macros [[$inst getMaster] getName]] < 0} {
        continue
    }
    foreach iterm [$inst getITerms] {
        set type [[$iterm getMTerm] getSigType]
        if {($type eq "POWER" || $type eq "GROUND") && [$iterm getNet] eq "NULL"} {
            lappend floating [$inst getName]/[[$iterm getMTerm] getName]
        }
    }
}
if {[llength $floating] > 0} {
    utl::error PDN 9001 "Macro supply pins on no net: [join $floating {, }]."
}

# VOLTAGE DOMAINS
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# STANDARD CELL GRID
# The platform's grid, unchanged
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# MACRO GRID
# The macros' supply pins are full-height TopMetal1 bars under an open
# TopMetal2, so the grid's TopMetal2 stripes cross them and only the
# connection is added.
define_pdn_grid -macro -name {analog_macros} -cells $analog_macros -grid_over_boundary
add_pdn_connect -grid {analog_macros} -layers {TopMetal1 TopMetal2}
