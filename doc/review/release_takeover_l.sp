* release_takeover_l: SET dropped from VDDG to 0.80 V at 10 us while 8 V into 50 ohm and 10 mH flows through the released switch, A to B and then B to A
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
* The error amplifier under review (MM1 one finger, MP2 four fingers) is defined
* ahead of the netlist. ngspice keeps the first definition, so the deck holds
* this amplifier whichever one the netlist was last built with.
.subckt error_amp INP INN OUT PBIAS VDDG COM
XMT TAIL PBIAS VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=2 m=1
XMI1 N1 INN TAIL VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 m=1
XMI2 N2 INP TAIL VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 m=1
XMD1 N1 N1 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMD2 N2 N2 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMM1 P1 N1 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMM2 OUT N2 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=16 nf=4 m=1
XMP1 P1 P1 VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMP2 OUT P1 VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=4 m=1
.ends
.include {root}/build/xschem/limiter.spice
.temp {temp}

Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM pwl(0 {vdd} 10u {vdd} 10.1u 0.8)

.param ab=1 ba=0
Vsa sa 0 {8*ab}
Vsb B 0 {8*ba}
Rload sa sl 50
Lload sl A 10m

Xdut A B SET VDDG COM limiter

.control
set wr_singlescale
tran 10n 310u

* A to B
let current = 1000 * (v(sa) - v(sl)) / 50
meas tran released_ab_ma find current at=9u
meas tran limit_ab_ma find current at=305u
let over = current gt 3 * limit_ab_ma
meas tran over3_ab_us when over=0.5 fall=last
let over3_ab_us = 1e6 * over3_ab_us - 10
let error = abs(current / limit_ab_ma - 1)
meas tran entry_ab when error=0.05 fall=last from=10u to=310u
let settle_ab_us = 1e6 * entry_ab - 10
let after = time gt (over3_ab_us + 10) * 1u
let low_ab_ma = vecmin(current * after + 1e6 * (1 - after))
let high_a = vecmax(v(a) - v(com))
let high_b = vecmax(v(b) - v(com))
let high_ab_v = (high_a gt high_b) ? high_a : high_b
meas tran gate_ab_us when v(xdut.ga)=2.0 fall=1
let gate_ab_us = 1e6 * gate_ab_us - 10
print released_ab_ma limit_ab_ma over3_ab_us gate_ab_us settle_ab_us low_ab_ma high_ab_v

* B to A
alterparam ab=0
alterparam ba=1
reset
tran 10n 310u
let current = 1000 * (v(sl) - v(sa)) / 50
meas tran released_ba_ma find current at=9u
meas tran limit_ba_ma find current at=305u
let over = current gt 3 * limit_ba_ma
meas tran over3_ba_us when over=0.5 fall=last
let over3_ba_us = 1e6 * over3_ba_us - 10
let error = abs(current / limit_ba_ma - 1)
meas tran entry_ba when error=0.05 fall=last from=10u to=310u
let settle_ba_us = 1e6 * entry_ba - 10
let after = time gt (over3_ba_us + 10) * 1u
let low_ba_ma = vecmin(current * after + 1e6 * (1 - after))
let high_a = vecmax(v(a) - v(com))
let high_b = vecmax(v(b) - v(com))
let high_ba_v = (high_a gt high_b) ? high_a : high_b
meas tran gate_ba_us when v(xdut.gb)=2.0 fall=1
let gate_ba_us = 1e6 * gate_ba_us - 10
print released_ba_ma limit_ba_ma over3_ba_us gate_ba_us settle_ba_us low_ba_ma high_ba_v
.endc
.end
