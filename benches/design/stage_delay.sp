ring stage delay against load

* Sizes under test equal the inverters of analog/ring.sp. The load is a MIM plate
* swept from 1.2 to 4 um square (2.3 to 24.6 fF), on top of the next stage's input.
.param wn=0.75u lnn=0.56u wp=1.7u lpp=0.28u side=1.2u
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 150p 150p 4n 10n)

* INPUT SHAPING
XMPS a in vdd vdd sg13_lv_pmos w={wp} l={lpp}
XMNS a in 0 0 sg13_lv_nmos w={wn} l={lnn}

* STAGE UNDER TEST
XMPD b a vdd vdd sg13_lv_pmos w={wp} l={lpp}
XMND b a 0 0 sg13_lv_nmos w={wn} l={lnn}

* NEXT STAGE AND LOAD
XMPL c b vdd vdd sg13_lv_pmos w={wp} l={lpp}
XMNL c b 0 0 sg13_lv_nmos w={wn} l={lnn}
XCL b 0 cap_cmim w={side} l={side}

.control
alterparam side = 1.2u
reset
tran 2p 12n
meas tran tphl_small trig v(a) val=0.6 rise=1 targ v(b) val=0.6 fall=1
meas tran tplh_small trig v(a) val=0.6 fall=1 targ v(b) val=0.6 rise=1

alterparam side = 4u
reset
tran 2p 12n
meas tran tphl_large trig v(a) val=0.6 rise=1 targ v(b) val=0.6 fall=1
meas tran tplh_large trig v(a) val=0.6 fall=1 targ v(b) val=0.6 rise=1

* R_eq from the slope, with the plates' step of 1.5 fF/um2 and 40 aF/um of edge
let cstep = 1.5e-3*(4e-6^2 - 1.2e-6^2) + 0.04e-9*4*(4e-6 - 1.2e-6)
let r_fall_kohm = (tphl_large - tran1.tphl_small)/cstep/0.69/1e3
let r_rise_kohm = (tplh_large - tran1.tplh_small)/cstep/0.69/1e3
print tran1.tphl_small tran1.tplh_small r_fall_kohm r_rise_kohm
.endc
.end
