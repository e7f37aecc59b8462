* release_ramp_l: 8 V into 50 ohm and 10 mH from A to B while SET is ramped from 0.80 V to VDDG in 600 us and back in 600 us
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
Vset SET COM pwl(0 0.8 20u 0.8 620u {vdd} 640u {vdd} 1240u 0.8 1300u 0.8)

Vsa sa 0 8
Rload sa sl 50
Lload sl A 10m
Vground B 0 0

Xdut A B SET VDDG COM limiter

.control
set wr_singlescale
tran 20n 1300u
let current = 1000 * (v(sa) - v(sl)) / 50
let set_v = v(set) - v(com)

* release and return, taken where the current crosses 80 mA
meas tran release_v find set_v when current=80 rise=1
meas tran return_v find set_v when current=80 fall=last
let release_hyst_mv = 1000 * (release_v - return_v)

* The current should cross 80 mA once each way, and more crossings are chatter.
let high = current gt 80
let changes = high[1, length(high) - 1] - high[0, length(high) - 2]
let crossings = mean(abs(changes)) * length(changes)

* limit along the ramp and just before the release
meas tran limit_0p8_ma find current at=19u
meas tran limit_1p23_ma find current when set_v=1.23 rise=1
meas tran release_t when current=80 rise=1
let before_t = release_t - 2u
set before = $&before_t
meas tran before_release_ma find current at=$before

* return: take-over from the released current with SET just under its return level
meas tran return_t when current=80 fall=last
let after = time gt return_t
let low_return_ma = vecmin(current * after + 1e6 * (1 - after))
meas tran final_ma find current at=1299u
let high_a_v = vecmax(v(a) - v(com))
let dip_b_mv = 1000 * vecmax(v(com) - v(b))
print release_v return_v release_hyst_mv crossings
print limit_0p8_ma limit_1p23_ma before_release_ma low_return_ma final_ma high_a_v dip_b_mv
.endc
.end
