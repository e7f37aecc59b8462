* release_step_l: SET tied to VDDG while the source steps from 0.5 V to 8 V at 5 us into 50 ohm and 10 mH, A to B and then B to A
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
Vset SET VDDG 0

.param ab=1 ba=0
Vsa sa 0 pwl(0 {0.5*ab} 5u {0.5*ab} 5.1u {8*ab})
Vsb B 0 pwl(0 {0.5*ba} 5u {0.5*ba} 5.1u {8*ba})
Rload sa sl 50
Lload sl A 10m

Xdut A B SET VDDG COM limiter

.control
tran 20n 600u

* A to B
let current = 1000 * (v(sa) - v(sl)) / 50
meas tran final_ab_ma find current at=599u
let droop_a = vecmax(v(vddg) - v(xdut.ga))
let droop_b = vecmax(v(vddg) - v(xdut.gb))
let droop_ab_mv = 1000 * ((droop_a gt droop_b) ? droop_a : droop_b)
let dip_ab_mv = 1000 * vecmax(v(com) - v(b))
let high_a = vecmax(v(a) - v(com))
let high_b = vecmax(v(b) - v(com))
let high_ab_v = (high_a gt high_b) ? high_a : high_b
print final_ab_ma droop_ab_mv dip_ab_mv high_ab_v

* B to A
alterparam ab=0
alterparam ba=1
reset
tran 20n 600u
let current = 1000 * (v(sl) - v(sa)) / 50
meas tran final_ba_ma find current at=599u
let droop_a = vecmax(v(vddg) - v(xdut.ga))
let droop_b = vecmax(v(vddg) - v(xdut.gb))
let droop_ba_mv = 1000 * ((droop_a gt droop_b) ? droop_a : droop_b)
let dip_ba_mv = 1000 * vecmax(v(com) - v(a))
let high_a = vecmax(v(a) - v(com))
let high_b = vecmax(v(b) - v(com))
let high_ba_v = (high_a gt high_b) ? high_a : high_b
print final_ba_ma droop_ba_mv dip_ba_mv high_ba_v
.endc
.end
