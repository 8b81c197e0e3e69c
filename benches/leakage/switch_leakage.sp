switch_leakage: drawn supply switch, on as in ring A and off as in an idle ring B

* Each copy has supplies of its own, so that every current is read alone.
* vdd_switched is left unloaded: on, only the switch's own leakage flows, and
* off, the clamp alone holds the node against the header.
.include analog/supply_switch.sp

Vdd_on vdd_on 0 {vdd}
Voff_on off_on 0 0
Vss_on vss_on 0 0
Xon vdd_on off_on switched_on vss_on supply_switch

Vdd_off vdd_off 0 {vdd}
Voff_off off_off 0 {vdd}
Vss_off vss_off 0 0
Xoff vdd_off off_off switched_off vss_off supply_switch

.control
* A transient, because a failed operating point would pass silently as one.
save i(Vdd_on) i(Voff_on) i(Vss_on) i(Vdd_off) i(Voff_off) v(switched_off)
tran 10p 20n
meas tran on_supply avg i(Vdd_on) from=10n to=20n
meas tran on_gate avg i(Voff_on) from=10n to=20n
meas tran on_clamp avg i(Vss_on) from=10n to=20n
meas tran off_supply avg i(Vdd_off) from=10n to=20n
meas tran off_gate avg i(Voff_off) from=10n to=20n
meas tran off_node avg v(switched_off) from=10n to=20n
let on_supply_na = -on_supply*1e9
let on_gate_na = on_gate*1e9
let on_clamp_na = on_clamp*1e9
let off_supply_ua = -off_supply*1e6
let off_gate_na = -off_gate*1e9
let off_node_mv = off_node*1e3
print on_supply_na on_gate_na on_clamp_na off_supply_ua off_gate_na off_node_mv
.endc
.end
