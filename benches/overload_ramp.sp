* overload_ramp: source ramped over 1 ms into 50 ohm to 8 V, and into a load that leaves 0.6 V across the switch, A to B

* the whole block floats on COM; 1 GOhm keeps COM defined while the switch is off
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* A to B only, because both loops are the same regulator cell
.param level=8 rise=0.1u ohms=50
Vsource sa 0 pwl(0 0.5 5u 0.5 {5u + rise} {level})
Rload sa sm {ohms}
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
* A 100 ns step to 8 V into 50 ohm. Ron is read at 0.5 V, before the step,
* and the limit 20 us after it.
tran 10n 25u 0 50n
let current = 1000 * i(vmeter)
let drop = v(a) - v(b)
meas tran before_ma find current at=4.9u
meas tran before_v find drop at=4.9u
meas tran limit_ma find current at=25u
let ron_ohm = 1000 * before_v / before_ma
print ron_ohm

* 0.5 V to 8 V over 1 ms into 50 ohm
alterparam rise=1m
reset
tran 10n 1.025m 0 500n
let share = 100 * 1000 * i(vmeter) / tran1.limit_ma

* least current once the current has reached 95 % of the limit
* Samples below 95 % are moved 1 s later, so the first sample at 95 % leads.
* A current that never gets there leaves first at 1 s and reads 0 %.
let first = vecmin(time + 1 - (share ge 95))
let after = time ge first
let lowest = vecmin(share * after + 1e6 * (1 - after))
let low_8v_pct = (first lt 1) ? lowest : 0
print low_8v_pct

* 1.2 times the demand with 0.6 V across the switch at the limit
* The source ends at Ilim R + 0.6 V = 1.2 Ilim (R + Ron), which gives
* R = 3 V / Ilim - 6 Ron. It ramps over 1 ms and is held for 200 us.
let load_ohm = 3000 / tran1.limit_ma - 6 * tran1.ron_ohm
let end_v = 0.6 + tran1.limit_ma * load_ohm / 1000
print load_ohm end_v
alterparam ohms=$&load_ohm
alterparam level=$&end_v
reset
tran 10n 1.205m 0 500n
let share = 100 * 1000 * i(vmeter) / tran1.limit_ma
let first = vecmin(time + 1 - (share ge 95))
let after = time ge first
let lowest = vecmin(share * after + 1e6 * (1 - after))
let low_120_pct = (first lt 1) ? lowest : 0
print low_120_pct

* lower of both ramps
let ramp_low_pct = (tran2.low_8v_pct lt low_120_pct) ? tran2.low_8v_pct : low_120_pct
print ramp_low_pct
.endc
.end
