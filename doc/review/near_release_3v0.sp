* near_release_3v0: VDDG at 3.0 V and SET raised to 30 mV to 40 mV under the release, source stepped from 0.5 V to 8 V at 5 us into 50 ohm, A to B and then B to A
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

* Release thresholds of the set_release cell at 3.0 V from the release_threshold
* deck: 1.969 V at tt, 2.101 V at ss 125 C and 1.830 V at ss -40 C.
.param celsius={temp}
.param near={celsius > 100 ? 2.06 : celsius < 0 ? 1.79 : 1.93}

Rcom COM 0 1G
Vsupply VDDG COM {vdd}
* SET rises from 0.80 V to its level before the step, so the detector enters
* its hysteresis from below and the limit is not released.
Vset SET COM pwl(0 0.8 1u 0.8 3u {near})

.param ab=1 ba=0
Vsa sa 0 pwl(0 {0.5*ab} 5u {0.5*ab} 5.1u {8*ab})
Vsb B 0 pwl(0 {0.5*ba} 5u {0.5*ba} 5.1u {8*ba})
Rload sa A 50

Xdut A B SET VDDG COM limiter

.control
tran 10n 126u

* A to B
let current = 1000 * (v(sa) - v(a)) / 50
meas tran near_ab_ma find current at=65u
meas tran near_peak_ab_ma max current from=5u to=65u
let error = abs(current / near_ab_ma - 1)
meas tran entry_ab when error=0.05 fall=last from=5u to=126u
let near_settle_ab_us = 1e6 * entry_ab - 5
let near_rel_ab_v = vecmax(v(xdut.xrel.rel) - v(com))
print near_ab_ma near_peak_ab_ma near_settle_ab_us near_rel_ab_v

* B to A
alterparam ab=0
alterparam ba=1
reset
tran 10n 126u
let current = 1000 * (v(a) - v(sa)) / 50
meas tran near_ba_ma find current at=65u
meas tran near_peak_ba_ma max current from=5u to=65u
let error = abs(current / near_ba_ma - 1)
meas tran entry_ba when error=0.05 fall=last from=5u to=126u
let near_settle_ba_us = 1e6 * entry_ba - 5
let near_rel_ba_v = vecmax(v(xdut.xrel.rel) - v(com))
print near_ba_ma near_peak_ba_ma near_settle_ba_us near_rel_ba_v
.endc
.end
