* step_10mh: 50 ohm and 10 mH, source stepped from 0.5 V to 8 V at 5 us, A to B and then B to A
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

* the whole block floats on COM; 1 GOhm keeps COM defined while the switch is off
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* ab = 1 drives A through the load with B at the bench ground; ba = 1 drives B
* directly and the current returns from A through the load
.param ab=1 ba=0
Vsa sa 0 pwl(0 {0.5*ab} 5u {0.5*ab} 5.1u {8*ab})
Vsb B 0 pwl(0 {0.5*ba} 5u {0.5*ba} 5.1u {8*ba})
Rload sa sl 50
Lload sl A 10m

Xdut A B SET VDDG COM limiter

.control
set wr_singlescale
tran 10n 126u

* A to B
let current = 1000 * (v(sa) - v(sl)) / 50
meas tran limit_ab_ma find current at=65u
meas tran i20_ab_ma find current at=25u
meas tran i60_ab_ma find current at=65u
meas tran i120_ab_ma find current at=125u
let error = abs(current / limit_ab_ma - 1)
meas tran entry_ab when error=0.05 fall=last from=5u to=126u
let outside = vecmax(error * (time gt entry_ab) * (time lt 125u))
let settle_ab_us = (outside lt 0.05) ? (entry_ab - 5u) * 1e6 : 121
let high_a = vecmax(v(a) - v(com))
let high_b = vecmax(v(b) - v(com))
let high_ab_v = (high_a gt high_b) ? high_a : high_b
print settle_ab_us limit_ab_ma high_ab_v

* B to A, from the idle state again
alterparam ab=0
alterparam ba=1
reset
tran 10n 126u
let current = 1000 * (v(sl) - v(sa)) / 50
meas tran limit_ba_ma find current at=65u
meas tran i20_ba_ma find current at=25u
meas tran i60_ba_ma find current at=65u
meas tran i120_ba_ma find current at=125u
let error = abs(current / limit_ba_ma - 1)
meas tran entry_ba when error=0.05 fall=last from=5u to=126u
let outside = vecmax(error * (time gt entry_ba) * (time lt 125u))
let settle_ba_us = (outside lt 0.05) ? (entry_ba - 5u) * 1e6 : 121
let high_a = vecmax(v(a) - v(com))
let high_b = vecmax(v(b) - v(com))
let high_ba_v = (high_a gt high_b) ? high_a : high_b
print settle_ba_us limit_ba_ma high_ba_v

* worst of both runs
let peak_v = (tran1.high_ab_v gt high_ba_v) ? tran1.high_ab_v : high_ba_v
print peak_v
.endc
.end
