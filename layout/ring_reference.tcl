# Run by make layout after the leaves: magic -dnull -noconsole -rcfile <kit magicrc> layout/ring_reference.tcl
# Ring B, whose supply switch the logic drives through the off pin.
set macro ring_reference
set switch_gate pin
source [file join [file dirname [info script]] analog_macro.tcl]
