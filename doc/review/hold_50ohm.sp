* hold_50ohm: a 50 ohm load, A to B, whose source ramps over 50 us to 100.5 %, 102 % and 105 % of the limit's demand with the switch fully on, held to 300 us
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
.include {root}/build/xschem/limiter.spice
.temp {temp}

Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* The limit is read with the source at 8 V throughout; each level then starts
* from 0.5 V.
.param level=8 step=8
Vsa sa 0 pwl(0 0.5 5u 0.5 5.1u {step} 10u {step} 60u {level})
Rload sa A 50
Vsb B 0 0

Xdut A B SET VDDG COM limiter

.control
set wr_singlescale

* the limit, and Ron from the current at 0.5 V before the step
tran 10n 34u
let current = 1000 * (v(sa) - v(a)) / 50
meas tran limit_ma find current at=33u
meas tran idle_ma find current at=4u
let ron_ohm = 500 / idle_ma - 50
print limit_ma ron_ohm
set limit = $&limit_ma
set ron = $&ron_ohm

* each level from idle, the peak to peak over the last 60 us in % of its mean
alterparam step = 0.5
foreach tenths 1005 1020 1050
  let level = $tenths / 1000 * $limit * 1e-3 * (50 + $ron)
  set level = $&level
  alterparam level = $level
  reset
  tran 10n 300u
  let current = 1000 * (v(sa) - v(a)) / 50
  meas tran top max current from=240u to=300u
  meas tran bottom min current from=240u to=300u
  meas tran middle avg current from=240u to=300u
  let ripple_{$tenths}_pct = 100 * (top - bottom) / middle
  let mean_{$tenths}_pct = 100 * middle / $limit
  print ripple_{$tenths}_pct mean_{$tenths}_pct
end
.endc
.end
