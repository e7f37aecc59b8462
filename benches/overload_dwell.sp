* overload_dwell: 50 ohm, 8 V at 5 us, 97 % of the limit from 40 us, 8 V again at 540 us, A to B

* the whole block floats on COM; 1 GOhm keeps COM defined while the switch is off
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* A to B only, because both loops are the same regulator cell
.param dwell=8
Vsource sa 0 pwl(0 0.5 5u 0.5 5.1u 8 40u 8 40.1u {dwell} 540u {dwell} 540.1u 8)
Rload sa sm 50
Vmeter sm A 0
Vground B 0 0

Xdut A B SET VDDG COM limiter

* trtol=1 (7 by default) keeps the step control from striding over a collapse
* of the current that lasts under a microsecond, with the long step cap below.
* KLU is left out, because with it the operating point at ff_cold falls back to
* a transient op that did not finish in 15 minutes.
.option trtol=1

.control
save i(vmeter) v(a) v(b)

* limit and Ron of the corner
* The first step alone. Ron is read at 0.5 V, before the step, and the limit
* 20 us after it.
tran 10n 25u 0 50n
let current = 1000 * i(vmeter)
let drop = v(a) - v(b)
meas tran before_ma find current at=4.9u
meas tran before_v find drop at=4.9u
meas tran limit_ma find current at=25u
let ron_ohm = 1000 * before_v / before_ma
print ron_ohm

* the dwell draws 97 % of the limit with the switch fully on
let dwell_v = 0.97 * limit_ma * (50 + ron_ohm) / 1000
alterparam dwell=$&dwell_v
reset
tran 10n 666u 0 500n
let current = 1000 * i(vmeter)
let share = 100 * current / tran1.limit_ma
meas tran dwell_pct find share at=539u

* settling of the second overload
* The error is held at 1 up to the step and at 0 from 121 us after it, so the
* last fall through 5 % always exists. A current that enters the band later
* than 120 us after the step, or never, reads 121 us. One that never leaves
* it reads 0, because the interpolated crossing can fall just before the step.
let error = abs(current / tran1.limit_ma - 1)
let judged = error * (time gt 540u) * (time lt 661u) + (time le 540u)
meas tran entry when judged=0.05 fall=last
let after_us = (entry - 540u) * 1e6
let dwell_settle_us = (entry gt 660u) ? 121 : ((after_us gt 0) ? after_us : 0)
print dwell_settle_us
.endc
.end
