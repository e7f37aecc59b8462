* sweep: limit against SET from 0 to VDDG and back, and against the voltage across the switch

* the whole block floats on COM; 1 GOhm keeps COM defined while the switch is off
Rcom COM 0 1G
Vsupply VDDG COM {vdd}

* Newton fails at each point of a DC sweep of the limiter, and the gmin stepping
* that follows takes about a second a point, so SET is ramped in slow transients
* instead. It takes 3.3 ms from 0 to VDDG, which the loop follows to within 0.01 %.
.param up=1 down=0 nominal=0
Vset SET COM pwl(0 {vdd*down + 0.8*nominal} 20u {vdd*down + 0.8*nominal} 3.32m {vdd*up + 0.8*nominal})

* A to B only, because both loops are the same cell
Vsource sa 0 8
Rload sa A 50
Vground B 0 0

Xdut A B SET VDDG COM limiter

.control
set wr_vecnames
set wr_singlescale

* limit against the setting, rising
tran 2u 3.32m
let set_v = v(set) - v(com)
let limit_ma = 1000 * i(vground)
linearize set_v limit_ma

* The line's window runs from 5 mA up to the first rising crossing of 25 mA
* by the held limit, below 100 mA and changing by less than 1 mA per mV. The
* release jump, which linearize fills in with steep points, then cannot stand
* in for the 25 mA crossing, and a curve that never reaches 25 mA forms no line.
let rate = vecmax(set_v) / 3.3m
let steep = abs(deriv(limit_ma)) / rate gt 1000
let held_ma = limit_ma * (limit_ma lt 100) * (1 - steep)
meas tran window_high_v find set_v when held_ma=25 rise=1
let inside = (limit_ma ge 5) * (limit_ma le 25) * (set_v le window_high_v)

* least-squares line
let share = mean(inside)
let mean_set = mean(inside * set_v) / share
let mean_limit = mean(inside * limit_ma) / share
let offset = set_v - mean_set
let slope = mean(inside * offset * (limit_ma - mean_limit)) / mean(inside * offset * offset)
let line_ma = mean_limit + slope * offset

* The line is near zero only well below the 5 mA point, where nothing is
* judged, so the divisor is moved off zero there to keep the divide legal.
let divisor = line_ma + (abs(line_ma) lt 1)
let departure = abs(limit_ma / divisor - 1)
let linearity_pct = 100 * vecmax(inside * departure)

* The knee is taken against the line through the limit at half and at the
* whole nominal setting, and searched above the nominal setting only, so that
* whatever the limit does at the low end cannot pass for the end of the range.
meas tran half_ma find limit_ma when set_v=0.4
meas tran nominal_ma find limit_ma when set_v=0.8
let anchor_ma = nominal_ma + (set_v - 0.8) * (nominal_ma - half_ma) / 0.4
let guarded_ma = anchor_ma + (abs(anchor_ma) lt 1)
let above = abs(limit_ma / guarded_ma - 1) * (set_v gt 0.8)
meas tran knee_v find set_v when above=0.05 rise=1

* the release is the first crossing of 100 mA above the knee
let beyond_ma = limit_ma * (set_v gt knee_v)
meas tran release_v find set_v when beyond_ma=100 rise=1
print linearity_pct knee_v
set knee = $&knee_v
set release = $&release_v

* curve for the datasheet
setscale set_v
wrdata sweep_curve.txt limit_ma

* falling from VDDG, for the hysteresis of the release
alterparam up=0
alterparam down=1
reset
tran 2u 3.32m
let set_v = v(set) - v(com)
let limit_ma = 1000 * i(vground)
meas tran return_v find set_v when limit_ma=100 fall=1
let release_hyst_mv = 1000 * ($release - return_v)
let release_above_knee_mv = 1000 * ($release - $knee)
print release_hyst_mv release_above_knee_mv

* load regulation at the nominal setting
* The limit barely moves with the source, so nine DC points interpolate it
* closely and their gmin stepping costs little. A ramp of the source would
* read the limit 0.2 % high at 10 V/ms.
alterparam down=0
alterparam nominal=1
reset
dc vsource 2 10 1
let switch_v = v(a) - v(b)
let limit_ma = 1000 * i(vground)
meas dc limit_2v_ma find limit_ma when switch_v=2 rise=1
meas dc limit_8v_ma find limit_ma when switch_v=8 rise=1
meas dc limit_0p8_ma find limit_ma at=8
let load_reg_pct = 100 * (limit_8v_ma / limit_2v_ma - 1)
print load_reg_pct
.endc
.end
