# READ ONE VIEW
# OpenSTA stops with an error on a file that it cannot parse. A view that
# parses but lacks its macro's pins fails here.
read_liberty $env(LIBERTY_VIEW)
set pins [get_lib_pins -quiet */$env(LIBERTY_MACRO)/*]
if {[llength $pins] == 0} {
  puts "Error: no pins of $env(LIBERTY_MACRO) in $env(LIBERTY_VIEW)"
  exit 1
}
puts "$env(LIBERTY_VIEW): [llength $pins] pins of $env(LIBERTY_MACRO)"
