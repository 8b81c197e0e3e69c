.subckt supply_filter vdd vdd_ring vss

XR vdd vdd_ring vss rppd w=4u l=0.5u       $ 50 Ohm, under 10 mV at the ring's highest current
XC1 vdd_ring vss cap_cmim w=29u l=29u      $ four plates of 1.27 pF give 5 pF, tau 0.25 ns
XC2 vdd_ring vss cap_cmim w=29u l=29u      $ four plates of 1.27 pF give 5 pF, tau 0.25 ns
XC3 vdd_ring vss cap_cmim w=29u l=29u      $ four plates of 1.27 pF give 5 pF, tau 0.25 ns
XC4 vdd_ring vss cap_cmim w=29u l=29u      $ four plates of 1.27 pF give 5 pF, tau 0.25 ns

.ends supply_filter
