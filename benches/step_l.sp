* step_l: 50 ohm and 10 mH, source stepped from 0.5 V to 8 V at 5 us, A to B and then B to A

* the whole block floats on COM; 1 GOhm keeps COM defined while the switch is off
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* ab = 1 drives A through the load with B at the bench ground; ba = 1 drives B
* directly and the current returns from A through the load
.param ab=1 ba=0
Vsa sa 0 pwl(0 {0.5*ab} 5u {0.5*ab} 5.1u {8*ab})
Vsb B 0 pwl(0 {0.5*ba} 5u {0.5*ba} 5.1u {8*ba})
Rload sa sl 50
Lload sl A 10m

Xdut A B SET VDDG COM limiter

* KLU is left out: with it the operating point at ss_cold and ff_cold fell back to
* a transient op, and the steps started from another state.

.control
set wr_singlescale
* The run stops just after the limit is read at 60 us after the step. The
* overload bench holds the current for hundreds of microseconds.
tran 10n 66u

* A to B
let current = 1000 * (v(sa) - v(sl)) / 50
meas tran limit_ab_ma find current at=65u
meas tran i20_ab_ma find current at=25u
meas tran i60_ab_ma find current at=65u
let error = abs(current / limit_ab_ma - 1)
meas tran entry_ab when error=0.05 fall=last from=5u to=66u
let outside = vecmax(error * (time gt entry_ab) * (time lt 66u))
let settle_ab_us = (outside lt 0.05) ? (entry_ab - 5u) * 1e6 : 61
let high_a = vecmax(v(a) - v(com))
let high_b = vecmax(v(b) - v(com))
let high_ab_v = (high_a gt high_b) ? high_a : high_b
print settle_ab_us

* B to A, from the idle state again
alterparam ab=0
alterparam ba=1
reset
tran 10n 66u
let current = 1000 * (v(sl) - v(sa)) / 50
meas tran limit_ba_ma find current at=65u
meas tran i20_ba_ma find current at=25u
meas tran i60_ba_ma find current at=65u
let error = abs(current / limit_ba_ma - 1)
meas tran entry_ba when error=0.05 fall=last from=5u to=66u
let outside = vecmax(error * (time gt entry_ba) * (time lt 66u))
let settle_ba_us = (outside lt 0.05) ? (entry_ba - 5u) * 1e6 : 61
let high_a = vecmax(v(a) - v(com))
let high_b = vecmax(v(b) - v(com))
let high_ba_v = (high_a gt high_b) ? high_a : high_b
print settle_ba_us

* worst of both runs
let peak_v = (tran1.high_ab_v gt high_ba_v) ? tran1.high_ab_v : high_ba_v
print peak_v
.endc
.end
