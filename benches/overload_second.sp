* overload_second: 50 ohm and 10 mH, 8 V at 5 us, back to 0.5 V at 60 us and 8 V again at 72 us, A to B

* the whole block floats on COM; 1 GOhm keeps COM defined while the switch is off
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* A to B only, because both loops are the same regulator cell
.param henry=1n
Vsource sa 0 pwl(0 0.5 5u 0.5 5.1u 8 60u 8 60.1u 0.5 72u 0.5 72.1u 8)
Rload sa sl 50
Lload sl sm {henry}
Vmeter sm A 0
Vground B 0 0

Xdut A B SET VDDG COM limiter

* trtol=1 (7 by default) keeps the step control from striding over a collapse
* of the current that lasts under a microsecond, with the long step cap below.
* KLU is left out, because with it the operating point at ff_cold falls back to
* a transient op that did not finish in 15 minutes.
.option trtol=1

.control
save i(vmeter) v(a) v(b) v(com)

* limit and Ron of the corner
* The first step alone, with the inductor at 1 nH. Ron is read at 0.5 V,
* before the step, and the limit 20 us after it.
tran 10n 25u 0 50n
let current = 1000 * i(vmeter)
let drop = v(a) - v(b)
meas tran before_ma find current at=4.9u
meas tran before_v find drop at=4.9u
meas tran limit_ma find current at=25u
let ron_ohm = 1000 * before_v / before_ma
print ron_ohm

* both overloads with 10 mH
alterparam henry=10m
reset
tran 10n 198u 0 100n
let current = 1000 * i(vmeter)
meas tran first_ma find current at=60u
meas tran released_ma find current at=72u

* settling of the second overload
* The error is held at 1 up to the step and at 0 from 121 us after it, so the
* last fall through 5 % always exists. A current that enters the band later
* than 120 us after the step, or never, reads 121 us. One that never leaves
* it reads 0, because the interpolated crossing can fall just before the step.
let error = abs(current / tran1.limit_ma - 1)
let judged = error * (time gt 72u) * (time lt 193u) + (time le 72u)
meas tran entry when judged=0.05 fall=last
let after_us = (entry - 72u) * 1e6
let second_settle_us = (entry gt 192u) ? 121 : ((after_us gt 0) ? after_us : 0)

* highest terminal over both overloads
let high_a = vecmax(v(a) - v(com))
let high_b = vecmax(v(b) - v(com))
let second_peak_v = (high_a gt high_b) ? high_a : high_b
print second_settle_us second_peak_v
.endc
.end
