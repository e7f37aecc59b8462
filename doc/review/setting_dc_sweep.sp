* setting_dc_sweep: limit against SET from the sweep bench's DC sweep, 0 V to 1.4 V in 10 mV steps after an operating point at SET 0 V, 8 V into 50 ohm from A to B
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
Vset SET COM 0
Vsource sa 0 8
Rload sa A 50
Vground B 0 0

Xdut A B SET VDDG COM limiter

.control
op
dc vset 0 1.4 10m
let set_v = v(set) - v(com)
let limit_ma = 1000 * (v(sa) - v(a)) / 50
meas dc dc_0p1_ma find limit_ma when set_v=0.1 rise=1
meas dc dc_0p2_ma find limit_ma when set_v=0.2 rise=1
meas dc dc_0p3_ma find limit_ma when set_v=0.3 rise=1
meas dc dc_0p8_ma find limit_ma when set_v=0.8 rise=1
meas dc dc_1p23_ma find limit_ma when set_v=1.23 rise=1
meas dc dc_window_low_v find set_v when limit_ma=5 rise=1
let dc_highest_ma = vecmax(limit_ma * (set_v le 0.3))
print dc_0p1_ma dc_0p2_ma dc_0p3_ma dc_0p8_ma dc_1p23_ma dc_window_low_v dc_highest_ma
.endc
.end
