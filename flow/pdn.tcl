# GLOBAL CONNECTIONS
# The analog macros' supply pins are lowercase, which the platform's patterns
# miss. The platform's script below connects them with its own.
add_global_connection -net {VDD} -pin_pattern {^vdd$} -power
add_global_connection -net {VSS} -pin_pattern {^vss$} -ground

# STANDARD CELL GRID
# The platform's global connections, voltage domain and grid, unchanged
source $::env(PLATFORM_DIR)/pdn.tcl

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

# MACRO GRID
# The macros' supply pins are full-height TopMetal1 bars under an open
# TopMetal2, so the grid's TopMetal2 stripes cross them and only the
# connection is added.
define_pdn_grid -macro -name {analog_macros} -cells $analog_macros -grid_over_boundary
add_pdn_connect -grid {analog_macros} -layers {TopMetal1 TopMetal2}
