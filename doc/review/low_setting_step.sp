* low_setting_step: 50 ohm load, source stepped from 0.5 V to 8 V at 5 us with SET held at 0.21 V, the 5 mA setting at tt, and at 0.30 V, A to B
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
.param level=0.21
Vset SET COM {level}
Vsa sa 0 pwl(0 0.5 5u 0.5 5.1u 8)
Rload sa A 50
Vground B 0 0

Xdut A B SET VDDG COM limiter

.control
tran 10n 126u
let current = 1000 * (v(sa) - v(a)) / 50
meas tran low_0p21_ma find current at=65u
meas tran low_0p21_late_ma find current at=125u
print low_0p21_ma low_0p21_late_ma

alterparam level=0.30
reset
tran 10n 126u
let current = 1000 * (v(sa) - v(a)) / 50
meas tran low_0p30_ma find current at=65u
meas tran low_0p30_late_ma find current at=125u
print low_0p30_ma low_0p30_late_ma
.endc
.end
