* quiescent_near_release: the current drawn from VDDG while a 50 ohm load, A to B, ramps slowly from 70 % to 95 % of the limit with the switch fully on
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
.include {root}/build/xschem/limiter.spice
.temp {temp}

Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* low and high are the ramp's ends; it starts at 10 us and takes 500 us
.param low=0.5 high=0.5
Vsa sa 0 pwl(0 0.5 5u 0.5 5.1u 8 35u 8 35.1u {low} 50u {low} 550u {high})
Rload sa A 50
Vsb B 0 0

Xdut A B SET VDDG COM limiter

.control
set wr_singlescale

* the limit, and Ron from the current at 0.5 V before the step
tran 10n 34u
let current = 1000 * (v(sa) - v(a)) / 50
meas tran limit_ma find current at=33u
meas tran idle_ma find current at=4u
let ron_ohm = 500 / idle_ma - 50
print limit_ma ron_ohm
let low = 0.70 * limit_ma * 1e-3 * (50 + ron_ohm)
let high = 0.95 * limit_ma * 1e-3 * (50 + ron_ohm)
set limit = $&limit_ma
set low = $&low
set high = $&high

* The ramp moves 0.05 % of the limit a microsecond, slowly enough for the
* release detector's 5 us, so the draw at each level is its steady value. The
* draw from VDDG also carries the sense currents, about 1 % of the load, so the
* L inverter of the A to B loop is read on its own.
alterparam low = $low
alterparam high = $high
reset
save v(sa) v(a) v(com) vsupply#branch @m.xdut.xra.xmlp.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 20n 550u 0 50n
let current = 1000 * (v(sa) - v(a)) / 50
let draw = -1e6 * i(vsupply)
let inverter = 1e6 * abs(@m.xdut.xra.xmlp.msky130_fd_pr__pfet_g5v0d10v5[id])
let ramp = time gt 60u
let inverter_peak_ua = vecmax(inverter * ramp)
let crest = vecmin(time + 1 - ramp * (inverter ge inverter_peak_ua))
set crest = $&crest
meas tran peak_ma find current at=$crest
meas tran draw_at_peak_ua find draw at=$crest
let peak_pct = 100 * peak_ma / $limit
let draw_low_ua = vecmin(draw * ramp + 1e6 * (1 - ramp))
print inverter_peak_ua peak_pct draw_at_peak_ua draw_low_ua
.endc
.end
