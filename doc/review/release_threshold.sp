* release_threshold: set_release alone, SET ramped from COM to VDDG and back in 2 ms, with each pass-device gate loaded by its sense amplifier's pull-down
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
.include {root}/build/xschem/limiter.spice
.temp {temp}

Vcom COM 0 0
Vsupply VDDG COM {vdd}
* A DC sweep of this cell lands on either state inside the hysteresis from one
* point to the next, so SET is ramped instead, at 3.3 mV/us.
Vset SET COM pwl(0 0 1m {vdd} 2m 0)

* A sense amplifier pulls its output low with at most its tail current, about
* 2 uA, which 1.5 MOhm stands for once MUA or MUB lifts the gate.
Rsga SGA COM 1.5Meg
Rsgb SGB COM 1.5Meg
Xrel SET SGA SGB VDDG COM set_release

.control
tran 0.5u 2m
let set_v = v(set)
let half = {vdd} / 2
let draw_ua = -1e6 * i(vsupply) - 1e6 * (v(sga) + v(sgb)) / 1.5Meg
let rel = v(xrel.rel)

* thresholds
meas tran release_v find set_v when rel=half rise=1
meas tran return_v find set_v when rel=half fall=1
meas tran gate_off_v find set_v when v(sga)=half rise=1
meas tran releases when rel=half rise=last
let release_hyst_mv = 1000 * (release_v - return_v)

* Chatter shows as more than one rising edge of REL.
let above = rel gt half
let edges = above[1, length(above) - 1] - above[0, length(above) - 2]
let release_edges = vecmax(edges) * 0 + mean(edges gt 0) * (length(edges))

* highest draw of the detector and how long SET sits where it is above 10 uA
let rising = time le 1m
let rising_draw_ua = vecmax(draw_ua * rising)
let falling_draw_ua = vecmax(draw_ua * (1 - rising))
let rising_busy_mv = 1000 * mean((draw_ua gt 10) * rising) * 2m / 1m * {vdd}
let falling_busy_mv = 1000 * mean((draw_ua gt 10) * (1 - rising)) * 2m / 1m * {vdd}
print release_v return_v release_hyst_mv gate_off_v release_edges
print rising_draw_ua rising_busy_mv falling_draw_ua falling_busy_mv
.endc
.end
