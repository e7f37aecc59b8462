* return_high_setting_before: with EA and EB as before the change, 8 V into 50 ohm from A to B with SET dropped at 10 us from VDDG to 1.2 V and to 1.5 V, and the 0.5 V to 8 V step at 10 us with SET held at 1.5 V and at 1.2 V
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
* The error amplifier before the change (MM1 four fingers, MP2 one) is defined
* ahead of the netlist. ngspice keeps the first definition, so the deck holds
* this amplifier whichever one the netlist was last built with.
.subckt error_amp INP INN OUT PBIAS VDDG COM
XMT TAIL PBIAS VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=2 m=1
XMI1 N1 INN TAIL VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 m=1
XMI2 N2 INP TAIL VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 m=1
XMD1 N1 N1 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMD2 N2 N2 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMM1 P1 N1 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=16 nf=4 m=1
XMM2 OUT N2 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=16 nf=4 m=1
XMP1 P1 P1 VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMP2 OUT P1 VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 m=1
.ends
.include {root}/build/xschem/limiter.spice
.temp {temp}

Rcom COM 0 1G
Vsupply VDDG COM {vdd}

* runs 1 and 2 drop SET from VDDG, runs 3 and 4 hold it and step the source
.param level=1.2 drop=1 vdd_level={vdd}
Vset SET COM pwl(0 {drop ? vdd_level : level} 10u {drop ? vdd_level : level} 10.1u {level})
Vsa sa 0 pwl(0 {drop ? 8 : 0.5} 10u {drop ? 8 : 0.5} 10.1u 8)
Rload sa A 50
Vground B 0 0

Xdut A B SET VDDG COM limiter

.control
tran 10n 130u
let current = 1000 * (v(sa) - v(a)) / 50
let tail = time gt 90u
let drop_1p2_low_ma = vecmin(current * tail + 1e6 * (1 - tail))
let drop_1p2_high_ma = vecmax(current * tail)
let above = (current gt 60) * tail
let rises = above[1, length(above) - 1] - above[0, length(above) - 2]
let drop_1p2_mhz = mean(rises gt 0) * (length(rises)) / 40
print drop_1p2_low_ma drop_1p2_high_ma drop_1p2_mhz

alterparam level=1.5
reset
tran 10n 130u
let current = 1000 * (v(sa) - v(a)) / 50
let tail = time gt 90u
let drop_1p5_low_ma = vecmin(current * tail + 1e6 * (1 - tail))
let drop_1p5_high_ma = vecmax(current * tail)
let above = (current gt 60) * tail
let rises = above[1, length(above) - 1] - above[0, length(above) - 2]
let drop_1p5_mhz = mean(rises gt 0) * (length(rises)) / 40
print drop_1p5_low_ma drop_1p5_high_ma drop_1p5_mhz

alterparam drop=0
reset
tran 10n 130u
let current = 1000 * (v(sa) - v(a)) / 50
let tail = time gt 90u
let step_1p5_low_ma = vecmin(current * tail + 1e6 * (1 - tail))
let step_1p5_high_ma = vecmax(current * tail)
let above = (current gt 60) * tail
let rises = above[1, length(above) - 1] - above[0, length(above) - 2]
let step_1p5_mhz = mean(rises gt 0) * (length(rises)) / 40
print step_1p5_low_ma step_1p5_high_ma step_1p5_mhz

alterparam level=1.2
reset
tran 10n 130u
let current = 1000 * (v(sa) - v(a)) / 50
let tail = time gt 90u
let step_1p2_low_ma = vecmin(current * tail + 1e6 * (1 - tail))
let step_1p2_high_ma = vecmax(current * tail)
let above = (current gt 60) * tail
let rises = above[1, length(above) - 1] - above[0, length(above) - 2]
let step_1p2_mhz = mean(rises gt 0) * (length(rises)) / 40
print step_1p2_low_ma step_1p2_high_ma step_1p2_mhz
.endc
.end
