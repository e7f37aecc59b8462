* overload_reversal: 50 ohm, 8 V from A to B at 5 us, reversed to 8 V from B to A within 100 ns at 35 us

* the whole block floats on COM; 1 GOhm keeps COM defined while the switch is off
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* A to B and then its reversal only, because both loops are the same regulator cell
Vsource sa 0 pwl(0 0.5 5u 0.5 5.1u 8 35u 8 35.1u 0)
Rload sa sm 50
Vmeter sm A 0
Vsb B 0 pwl(0 0 35u 0 35.1u 8)

Xdut A B SET VDDG COM limiter

* trtol=1 (7 by default) keeps the step control from striding over a collapse
* of the current that lasts under a microsecond, with the long step cap below.
* KLU is left out, because with it the operating point at ff_cold falls back to
* a transient op that did not finish in 15 minutes.
.option trtol=1

.control
save i(vmeter) v(a) v(b) v(com)

* One run. Ron is read at 0.5 V before the step, and the limit, A to B,
* 25 us after it and 5 us before the reversal.
tran 10n 60u 0 100n
let current = 1000 * i(vmeter)
let drop = v(a) - v(b)
meas tran before_ma find current at=4.9u
meas tran before_v find drop at=4.9u
meas tran limit_ma find current at=30u
let ron_ohm = 1000 * before_v / before_ma
print ron_ohm

* time above three times the limit, either way, from the reversal on
let above = abs(current) gt 3 * limit_ma
meas tran above_s integ above from=35u to=60u
let reversal_high_us = above_s * 1e6

* lowest terminal from the reversal on
let after = time ge 35u
let low_a = vecmin((v(a) - v(com)) * after + 100 * (1 - after))
let low_b = vecmin((v(b) - v(com)) * after + 100 * (1 - after))
let reversal_low_v = (low_a lt low_b) ? low_a : low_b
meas tran reversed_ma find current at=60u
print reversal_high_us reversal_low_v
.endc
.end
