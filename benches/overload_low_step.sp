* overload_low_step: 50 ohm, source stepped at 5 us to leave 0.2 V across the switch at the limit, A to B

* the whole block floats on COM; 1 GOhm keeps COM defined while the switch is off
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* A to B only, because both loops are the same regulator cell
.param level=8
Vsource sa 0 pwl(0 0.5 5u 0.5 5.1u {level})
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
* The step to 8 V. Ron is read at 0.5 V, before the step, and the limit 20 us
* after it.
tran 10n 25u 0 50n
let current = 1000 * i(vmeter)
let drop = v(a) - v(b)
meas tran before_ma find current at=4.9u
meas tran before_v find drop at=4.9u
meas tran limit_ma find current at=25u
let ron_ohm = 1000 * before_v / before_ma
print ron_ohm

* the same step to 50 ohm times the limit plus 0.2 V, 1.14 V at tt
let low_v = limit_ma * 50 / 1000 + 0.2
print low_v
alterparam level=$&low_v
reset
tran 10n 131u 0 100n
let current = 1000 * i(vmeter)
let share = 100 * current / tran1.limit_ma

* settling, counted from the step
* The error is held at 1 up to the step and at 0 from 121 us after it, so the
* last fall through 5 % always exists. A current that enters the band later
* than 120 us after the step, or never, reads 121 us. One that never leaves
* it reads 0, because the interpolated crossing can fall just before the step.
let error = abs(current / tran1.limit_ma - 1)
let judged = error * (time gt 5u) * (time lt 126u) + (time le 5u)
meas tran entry when judged=0.05 fall=last
let after_us = (entry - 5u) * 1e6
let low_step_settle_us = (entry gt 125u) ? 121 : ((after_us gt 0) ? after_us : 0)

* least current once the current has reached 95 % of the limit
* Samples below 95 % are moved 1 s later, so the first sample at 95 % leads.
* A current that never gets there leaves first at 1 s and reads 0 %.
let first = vecmin(time + 1 - (share ge 95))
let after = time ge first
let lowest = vecmin(share * after + 1e6 * (1 - after))
let low_step_low_pct = (first lt 1) ? lowest : 0
print low_step_settle_us low_step_low_pct
.endc
.end
