pulse train measured twice, the second run cut short

.param period=10n
Vtap tap 0 pulse(0 1 1n 100p 100p {period/2 - 100p} {period})
Rtap tap 0 1k

.control
* FULL RUN
benches/common/run_to_rise tap 0.5 10 10p 200n
benches/common/frequency f_mhz tap 0.5 4 10
let run_end_ns = time[length(time) - 1]*1e9
print run_end_ns

* CUT SHORT
* With a 30 ns period the tenth rising edge would come at 271 ns.
alterparam period = 30n
reset
benches/common/run_to_rise tap 0.5 10 10p 200n
benches/common/frequency f_mhz tap 0.5 4 10
let run_end_ns = time[length(time) - 1]*1e9
print run_end_ns
.endc
.end
