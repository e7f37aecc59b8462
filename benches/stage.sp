* stage: on resistance and sense ratio of the power stage, both gates at VDDG

Vcom com 0 0
Vsupply vddg com {vdd}
Vga ga com {vdd}
Vgb gb com {vdd}

* sense nodes held at COM; their currents are the sense currents
Vxa xa com 0
Vxb xb com 0

* test current into A and out of B; negative runs B to A
Itest b a dc 0

Xdut a b ga gb xa xb com vddg power_stage

* KLU solves the extracted stage about four times faster than the default solver
.option klu

.control
* main fingers over sense fingers, from design/power_stage.json
let sense_ratio = 100

alter itest dc = 1e-3
op
let ron_ab_ohm = (v(a) - v(b)) / 1e-3
print ron_ab_ohm

alter itest dc = -1e-3
op
let ron_ba_ohm = (v(b) - v(a)) / 1e-3
print ron_ba_ohm

alter itest dc = 20e-3
op
let sense = -i(vxb)
let ratio_ab_pct = 100 * ((20e-3 - sense) / sense / op1.sense_ratio - 1)
print ratio_ab_pct

alter itest dc = -20e-3
op
let sense = -i(vxa)
let ratio_ba_pct = 100 * ((20e-3 - sense) / sense / op1.sense_ratio - 1)
print ratio_ba_pct
.endc
.end
