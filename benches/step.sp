* step: 50 ohm load, source stepped from 0.5 V to 8 V at 5 us, A to B and then B to A

* the whole block floats on COM; 1 GOhm keeps COM defined while the switch is off
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* ab = 1 drives A through the load with B at the bench ground; ba = 1 drives B
* directly and the current returns from A through the load
.param ab=1 ba=0
Vsa sa 0 pwl(0 {0.5*ab} 5u {0.5*ab} 5.1u {8*ab})
Vsb B 0 pwl(0 {0.5*ba} 5u {0.5*ba} 5.1u {8*ba})
Rload sa A 50

Xdut A B SET VDDG COM limiter

* KLU is left out: with it the operating point at ss_cold and ff_cold fell back to
* a transient op, and the steps started from another state.

.control
set wr_singlescale
* The run stops just after the limit is read at 60 us after the step. The
* overload bench holds the current for hundreds of microseconds.
tran 10n 66u

* A to B
let current = 1000 * (v(sa) - v(a)) / 50
meas tran limit_ab_ma find current at=65u
meas tran i20_ab_ma find current at=25u
meas tran peak_ab_ma max current from=5u to=65u
let peak_ab_ratio = peak_ab_ma / limit_ab_ma
let error = abs(current / limit_ab_ma - 1)
meas tran entry_ab when error=0.05 fall=last from=5u to=66u
let outside = vecmax(error * (time gt entry_ab) * (time lt 66u))
let settle_ab_us = (outside lt 0.05) ? (entry_ab - 5u) * 1e6 : 61
let dip = 1000 * vecmax((v(com) - v(b)) * (time gt 25u))
let other = 1000 * vecmax((v(com) - v(a)) * (time gt 25u))
let dip_ab_mv = (dip gt other) ? dip : other
let dip = 1000 * vecmax(v(com) - v(b))
let other = 1000 * vecmax(v(com) - v(a))
let crest_dip_ab_mv = (dip gt other) ? dip : other

* undershoot after the peak
* Samples off the peak are moved 1 s later, so vecmin finds the first sample at
* the peak even where a flat top repeats its value.
let inside = (time ge 5u) * (time le 65u)
let top = vecmax(current * inside - 1e6 * (1 - inside))
let crest = vecmin(time + 1 - inside * (current ge top))
let after = (time ge crest) * (time le 65u)
let low_ab_ma = vecmin(current * after + 1e6 * (1 - after))

* highest terminal and gate
let high_a = vecmax(v(a) - v(com))
let high_b = vecmax(v(b) - v(com))
let high_ab_v = (high_a gt high_b) ? high_a : high_b
let above_a = vecmax(v(xdut.ga) - v(vddg))
let above_b = vecmax(v(xdut.gb) - v(vddg))
let above_ab_mv = 1000 * ((above_a gt above_b) ? above_a : above_b)
print peak_ab_ratio settle_ab_us dip_ab_mv low_ab_ma

* B to A, from the idle state again
alterparam ab=0
alterparam ba=1
reset
tran 10n 66u
let current = 1000 * (v(a) - v(sa)) / 50
meas tran limit_ba_ma find current at=65u
meas tran i20_ba_ma find current at=25u
meas tran peak_ba_ma max current from=5u to=65u
let peak_ba_ratio = peak_ba_ma / limit_ba_ma
let error = abs(current / limit_ba_ma - 1)
meas tran entry_ba when error=0.05 fall=last from=5u to=66u
let outside = vecmax(error * (time gt entry_ba) * (time lt 66u))
let settle_ba_us = (outside lt 0.05) ? (entry_ba - 5u) * 1e6 : 61
let dip = 1000 * vecmax((v(com) - v(b)) * (time gt 25u))
let other = 1000 * vecmax((v(com) - v(a)) * (time gt 25u))
let dip_ba_mv = (dip gt other) ? dip : other
let dip = 1000 * vecmax(v(com) - v(b))
let other = 1000 * vecmax(v(com) - v(a))
let crest_dip_ba_mv = (dip gt other) ? dip : other

let inside = (time ge 5u) * (time le 65u)
let top = vecmax(current * inside - 1e6 * (1 - inside))
let crest = vecmin(time + 1 - inside * (current ge top))
let after = (time ge crest) * (time le 65u)
let low_ba_ma = vecmin(current * after + 1e6 * (1 - after))

let high_a = vecmax(v(a) - v(com))
let high_b = vecmax(v(b) - v(com))
let high_ba_v = (high_a gt high_b) ? high_a : high_b
let above_a = vecmax(v(xdut.ga) - v(vddg))
let above_b = vecmax(v(xdut.gb) - v(vddg))
let above_ba_mv = 1000 * ((above_a gt above_b) ? above_a : above_b)
print peak_ba_ratio settle_ba_us dip_ba_mv low_ba_ma

* worst of both runs
let dip_mv = (tran1.dip_ab_mv gt dip_ba_mv) ? tran1.dip_ab_mv : dip_ba_mv
let crest_dip_mv = (tran1.crest_dip_ab_mv gt crest_dip_ba_mv) ? tran1.crest_dip_ab_mv : crest_dip_ba_mv
let peak_v = (tran1.high_ab_v gt high_ba_v) ? tran1.high_ab_v : high_ba_v
let ga_above_mv = (tran1.above_ab_mv gt above_ba_mv) ? tran1.above_ab_mv : above_ba_mv
print dip_mv crest_dip_mv peak_v ga_above_mv
.endc
.end
