filter_noise: thermal noise of the drawn supply filter at VDD_RING

* The core is disabled, so the rppd carries only leakage and its flicker term
* stays far under its thermal one at 1 MHz, where the plates are still 32 kOhm.
.param code=0
.include benches/common/conditioning.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 dc {vdd} ac 1
Ven en_drive 0 0
Ren en_drive en 2.5k
Itest vdd_ring 0 dc 0
.include benches/common/blocks.inc

* Circuit temperature as a voltage, for kT.
Btemperature temperature 0 v={temper}

.control
let drop_idle = 0
let drop_loaded = 0
let kelvin = 0
let density = 0

* RESISTANCE
* From the drop that 10 uA more load adds at the operating point.
op
let const.drop_idle = v(vdd) - v(vdd_ring)
let const.kelvin = v(temperature) + 273.15
alter Itest dc = 10u
op
let const.drop_loaded = v(vdd) - v(vdd_ring)
alter Itest dc = 0

* NOISE
* One frequency, so that the spectrum plot is current and holds one value.
noise v(vdd_ring) Vdd lin 1 1meg 1meg
let const.density = onoise_spectrum
setplot const
let r_rppd_ohm = (drop_loaded - drop_idle)/10u
let noise_nv = density*1e9
let thermal_nv = sqrt(4*boltz*kelvin*r_rppd_ohm)*1e9
let noise_ratio = noise_nv/thermal_nv
print r_rppd_ohm noise_nv thermal_nv noise_ratio
.endc

.end
