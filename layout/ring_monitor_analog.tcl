# Run by make layout after the leaves: magic -dnull -noconsole -rcfile <kit magicrc> layout/ring_monitor_analog.tcl
# Ring A, whose supply switch stays on.
set macro ring_monitor_analog
set switch_gate vss
source [file join [file dirname [info script]] analog_macro.tcl]
