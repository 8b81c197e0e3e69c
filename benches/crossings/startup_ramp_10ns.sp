startup_ramp_10ns: oscillation after a 10 ns supply ramp, enable tied high

.param code=127 t_ramp=10n
.include benches/common/supply_ramp.inc
.end
