* hold_release: 8 V into 50 ohm from A to B until 35 us, then the source set for 85 %, 88 % and 95 % of the limit with the switch fully on for 15 us and 60 us, then 8 V again
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
.include {root}/build/xschem/limiter.spice
.temp {temp}

Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* level is the dwell's source voltage, back is the time of the second step
.param level=0.5 back=200u
Vsa sa 0 pwl(0 0.5 5u 0.5 5.1u 8 35u 8 35.1u {level} {back} {level} {back + 0.1u} 8)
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

* each dwell level and length
foreach percent 85 88 95
  foreach dwell 15 60
    let level = $percent / 100 * $limit * 1e-3 * (50 + $ron)
    let back = 35.1u + $dwell * 1u
    let stop = back + 40u
    let final = back + 35u
    set level = $&level
    set back = $&back
    set stop = $&stop
    set final = $&final
    alterparam level = $level
    alterparam back = $back
    reset
    tran 10n $stop
    let current = 1000 * (v(sa) - v(a)) / 50
    let t = v(xdut.xra.t) - v(com)

    * current 10 us into the dwell against the fully-on switch's
    meas tran dwell_ma find current at=45.1u
    let full_ma = $level / (50 + $ron) * 1e3
    let held_{$percent}_{$dwell}_pct = 100 * (dwell_ma / full_ma - 1)

    * T released during the dwell: 1, else 0
    meas tran t_back find t at=$back
    let released_{$percent}_{$dwell} = t_back lt {vdd} / 2

    * second step
    meas tran second_ma find current at=$final
    let error = abs(current / second_ma - 1)
    meas tran entry when error=0.05 fall=last from=$back to=$stop
    let settle_{$percent}_{$dwell}_us = 1e6 * (entry - $back)
    print held_{$percent}_{$dwell}_pct released_{$percent}_{$dwell} settle_{$percent}_{$dwell}_us
  end
end
.endc
.end
