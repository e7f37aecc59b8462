* set_glitch: a 50 ns pulse on SET at 40 us while the limit holds 8 V into 50 ohm, first up to VDDG and then up to 1.5 V only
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
.param top={vdd}
Vset SET COM pwl(0 0.8 40u 0.8 40.005u {top} 40.055u {top} 40.06u 0.8)

Vsa sa 0 pwl(0 0.5 5u 0.5 5.1u 8)
Rload sa A 50
Vground B 0 0

Xdut A B SET VDDG COM limiter

.control
tran 10n 100u

* pulse to VDDG
let current = 1000 * (v(sa) - v(a)) / 50
meas tran held_ma find current at=39.9u
meas tran glitch_peak_ma max current from=40u to=100u
let error = abs(current / held_ma - 1)
meas tran glitch_back when error=0.05 fall=last from=40u to=100u
let glitch_settle_us = 1e6 * glitch_back - 40
let after = time gt 40u
let glitch_low_ma = vecmin(current * after + 1e6 * (1 - after))
let rel = v(xdut.xrel.rel) - v(com)
let glitch_released = vecmax(rel) gt 1.5
print held_ma glitch_peak_ma glitch_low_ma glitch_settle_us glitch_released

* pulse to 1.5 V, below the release
alterparam top=1.5
reset
tran 10n 100u
let current = 1000 * (v(sa) - v(a)) / 50
meas tran pulse_peak_ma max current from=40u to=100u
let error = abs(current / tran1.held_ma - 1)
meas tran pulse_back when error=0.05 fall=last from=40u to=100u
let pulse_settle_us = 1e6 * pulse_back - 40
let after = time gt 40u
let pulse_low_ma = vecmin(current * after + 1e6 * (1 - after))
print pulse_peak_ma pulse_low_ma pulse_settle_us
.endc
.end
