* setting_ramp: limit against SET from a slow ramp, 0 V to 1.4 V in 700 us with 8 V into 50 ohm from A to B, against the sweep bench's DC sweep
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
Vset SET COM pwl(0 0 10u 0 710u 1.4)
Vsource sa 0 8
Rload sa A 50
Vground B 0 0

Xdut A B SET VDDG COM limiter

.control
tran 50n 710u
let set_v = v(set) - v(com)
let limit_ma = 1000 * (v(sa) - v(a)) / 50

* limit at a few settings
meas tran ramp_0_ma find limit_ma at=9u
meas tran ramp_0p1_ma find limit_ma when set_v=0.1 rise=1
meas tran ramp_0p2_ma find limit_ma when set_v=0.2 rise=1
meas tran ramp_0p3_ma find limit_ma when set_v=0.3 rise=1
meas tran ramp_0p8_ma find limit_ma when set_v=0.8 rise=1
meas tran ramp_1p23_ma find limit_ma when set_v=1.23 rise=1

* the sweep bench's line, 5 mA to 25 mA
meas tran window_low_v find set_v when limit_ma=5 rise=1
meas tran window_high_v find set_v when limit_ma=25 rise=1
let inside = (limit_ma ge 5) * (limit_ma le 25) * (set_v ge window_low_v) * (set_v le window_high_v)
let share = mean(inside)
let mean_set = mean(inside * set_v) / share
let mean_limit = mean(inside * limit_ma) / share
let offset = set_v - mean_set
let slope = mean(inside * offset * (limit_ma - mean_limit)) / mean(inside * offset * offset)
let line_ma = mean_limit + slope * offset
let divisor = line_ma + (abs(line_ma) lt 1)
let departure = abs(limit_ma / divisor - 1)
let ramp_linearity_pct = 100 * vecmax(inside * departure)
let ramp_slope_ma_per_v = slope
print ramp_0_ma ramp_0p1_ma ramp_0p2_ma ramp_0p3_ma ramp_0p8_ma ramp_1p23_ma
print window_low_v window_high_v ramp_linearity_pct ramp_slope_ma_per_v
.endc
.end
