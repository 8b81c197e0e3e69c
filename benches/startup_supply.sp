startup_supply: oscillation after a 1 us supply ramp, enable tied high

.param code=127 t_ramp=1u
.include benches/common/solver.inc
.include benches/common/supply_ramp.inc
.end
