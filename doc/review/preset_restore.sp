* preset_restore: an 8 V overload into 50 ohm from A to B, the source back at 0.5 V at 35 us, and a second 8 V step 0.3 us after T of the A to B loop falls, in the same and then in the other direction
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
.include {root}/build/xschem/limiter.spice
.temp {temp}

Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* second is the time of the second step, other = 1 takes it from B to A
.param second=200u other=0
Vsa sa 0 pwl(0 0.5 5u 0.5 5.1u 8 35u 8 35.1u 0.5 {second} 0.5 {second + 0.1u} {8 - 7.5 * other})
Vsb B 0 pwl(0 0 {second} 0 {second + 0.1u} {8 * other})
Rload sa A 50

Xdut A B SET VDDG COM limiter

.control
set wr_singlescale

* when T of the A to B loop falls after the release
tran 10n 120u
let t = v(xdut.xra.t) - v(com)
let half = 0.5 * (v(vddg) - v(com))
meas tran t_fall when t=half fall=last from=35u
let t_fall_us = 1e6 * t_fall - 35
let dr = v(xdut.dr) - v(com)
meas tran dr_idle_v find dr at=34u
let after = time gt t_fall
let dr_low_v = vecmin(dr * after + 10 * (1 - after))
print t_fall_us dr_idle_v dr_low_v

* second step in the same direction, run 70 us past it
let at = t_fall + 0.3u
let stop = at + 70u
let final = at + 65u
set at = $&at
set stop = $&stop
set final = $&final
alterparam second = $at
reset
tran 10n $stop
let current = 1000 * (v(sa) - v(a)) / 50
meas tran same_ma find current at=$final
let error = abs(current / same_ma - 1)
meas tran entry when error=0.05 fall=last from=$at to=$stop
let same_settle_us = 1e6 * (entry - $at)
print same_ma same_settle_us

* second step in the other direction
alterparam other = 1
reset
tran 10n $stop
let current = 1000 * (v(a) - v(sa)) / 50
meas tran other_ma find current at=$final
let error = abs(current / other_ma - 1)
meas tran entry when error=0.05 fall=last from=$at to=$stop
let other_settle_us = 1e6 * (entry - $at)
print other_ma other_settle_us
.endc
.end
