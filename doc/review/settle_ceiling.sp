* settle_ceiling: band entry of a perfect limit with 50 Ohm and 10 mH
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
.temp {temp}

* pair at 20 mA, both gates at VDDG
Vcom com 0 0
Vsupply vddg com {vdd}
Itest b a dc 20m
XMA a vddg com com sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 m=100
XMB b vddg com com sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 m=100

.control
op
let pair_ron_ohm = (v(a) - v(b)) / 20m

* step and band
let step_from = 0.5
let step_to = 8
let inductance = 10m
let limit = 22.5m
let band = 0.95 * limit

* A perfect loop passes the load current until it reaches the limit, so the
* band is entered when I(t) = V/R - (V/R - I0) exp(-t R/L) reaches its edge.
compose ron values 5 8.5 15 0
let ron[3] = pair_ron_ohm + 1.5
let total = 50 + ron
let final = step_to / total
let start = step_from / total
let settle = 1e6 * inductance / total * ln((final - start) / (final - band))
let settle_ron5_us = settle[0]
let settle_ron8p5_us = settle[1]
let settle_ron15_us = settle[2]
let settle_pair_us = settle[3]

* highest limit in the band by 18 us, pair and 1.5 Ohm of metal
let reached = final[3] - (final[3] - start[3]) * exp(-18u * total[3] / inductance)
let ceiling_18us_ma = 1e3 * reached / 0.95

print pair_ron_ohm
print settle_ron5_us settle_ron8p5_us settle_ron15_us settle_pair_us
print ceiling_18us_ma
.endc
.end
