* overload_held: 50 ohm and 10 mH held at 1.2 and then 2.0 times the limit's demand for 800 us, A to B

* the whole block floats on COM; 1 GOhm keeps COM defined while the switch is off
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* A to B only, because both loops are the same regulator cell
.param level=8 henry=1n
Vsource sa 0 pwl(0 0.5 5u 0.5 5.1u {level})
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
save i(vmeter) v(a) v(b)

* limit and Ron of the corner
* A resistive step to 8 V, with the inductor at 1 nH. Ron is read at 0.5 V,
* before the step, and the limit 20 us after it.
tran 10n 25u 0 50n
let current = 1000 * i(vmeter)
let drop = v(a) - v(b)
meas tran before_ma find current at=4.9u
meas tran before_v find drop at=4.9u
meas tran limit_ma find current at=25u
let ron_ohm = 1000 * before_v / before_ma
print ron_ohm
let demand_v = limit_ma * (50 + ron_ohm) / 1000

* 1.2 times the demand
let level_v = 1.2 * demand_v
alterparam henry=10m
alterparam level=$&level_v
reset
tran 10n 805u 0 500n
let current = 1000 * i(vmeter)
meas tran mean_120_ma avg current from=505u to=805u
meas tran pp_120_ma pp current from=505u to=805u
let ripple_120_pct = 100 * pp_120_ma / mean_120_ma
print ripple_120_pct

* 2.0 times the demand
let level_v = 2 * tran1.demand_v
alterparam level=$&level_v
reset
tran 10n 805u 0 500n
let current = 1000 * i(vmeter)
meas tran mean_200_ma avg current from=505u to=805u
meas tran pp_200_ma pp current from=505u to=805u
let ripple_200_pct = 100 * pp_200_ma / mean_200_ma
print ripple_200_pct

* worse of both levels
let held_ripple_pct = (tran2.ripple_120_pct gt ripple_200_pct) ? tran2.ripple_120_pct : ripple_200_pct
let held_mean_low_ma = (tran2.mean_120_ma lt mean_200_ma) ? tran2.mean_120_ma : mean_200_ma
let held_mean_high_ma = (tran2.mean_120_ma gt mean_200_ma) ? tran2.mean_120_ma : mean_200_ma
print held_ripple_pct held_mean_low_ma held_mean_high_ma
.endc
.end
