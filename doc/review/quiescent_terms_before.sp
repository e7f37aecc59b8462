* quiescent_terms_before: with EA and EB as before the change, gate-supply current of the limiter term by term at SET 0.80 V, 1.23 V and tied to VDDG, and its highest on a slow SET ramp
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

* whole limiter, as the quiescent bench has it
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8
Ra A COM 1k
Rb B COM 1k
Xdut A B SET VDDG COM limiter

* The same cells wired as in the limiter on a second floating domain, each
* fed through its own 0 V source so its draw can be read.
Rcom2 C2 0 1G
Vsupply2 V2 C2 {vdd}
Eset2 S2 C2 SET COM 1
Ra2 A2 C2 1k
Rb2 B2 C2 1k
Vi_stage Vstage V2 0
Vi_bias Vbias V2 0
Vi_ab Vab V2 0
Vi_pb Vpb V2 0
Vi_aa Vaa V2 0
Vi_pa Vpa V2 0
Vi_ref Vref V2 0
Vi_pre Vpre V2 0
Vi_ra Vra V2 0
Vi_rb Vrb V2 0
Vi_rel Vrel V2 0
XSTAGE A2 B2 GA GB XA XB C2 Vstage power_stage
XBIAS PBIAS Vbias C2 bias
XAB XB C2 SGB PBIAS Vab C2 sense_amp
XPB XB CA QA HA SGB Vpb sense_copy
XAA XA C2 SGA PBIAS Vaa C2 sense_amp
XPA XA CB QB HB SGA Vpa sense_copy
XREF S2 D DR C2 PBIAS Vref C2 reference
XCMP D CA CB C2 comparison
XPRE VR DR VCL PBIAS Vpre C2 preset
XRA D DR CA QA HA GA VR VCL PBIAS Vra C2 regulator
XRB D DR CB QB HB GB VR VCL PBIAS Vrb C2 regulator
XREL S2 SGA SGB Vrel C2 set_release

.control
* SET 0.80 V
op
let iq_nominal_ua = -1e6 * i(vsupply)
let sum_nominal_ua = -1e6 * i(vsupply2)
let bias_nominal_ua = -1e6 * i(vi_bias)
let sense_amps_nominal_ua = -1e6 * (i(vi_aa) + i(vi_ab))
let sense_paths_nominal_ua = -1e6 * (i(vi_pa) + i(vi_pb))
let reference_nominal_ua = -1e6 * i(vi_ref)
let preset_nominal_ua = -1e6 * i(vi_pre)
let regulators_nominal_ua = -1e6 * (i(vi_ra) + i(vi_rb))
let release_nominal_ua = -1e6 * i(vi_rel)
print iq_nominal_ua sum_nominal_ua bias_nominal_ua sense_amps_nominal_ua sense_paths_nominal_ua
print reference_nominal_ua preset_nominal_ua regulators_nominal_ua release_nominal_ua

* SET 1.23 V
alter vset dc = 1.23
op
let iq_setting_ua = -1e6 * i(vsupply)
let sum_setting_ua = -1e6 * i(vsupply2)
let bias_setting_ua = -1e6 * i(vi_bias)
let sense_amps_setting_ua = -1e6 * (i(vi_aa) + i(vi_ab))
let sense_paths_setting_ua = -1e6 * (i(vi_pa) + i(vi_pb))
let reference_setting_ua = -1e6 * i(vi_ref)
let preset_setting_ua = -1e6 * i(vi_pre)
let regulators_setting_ua = -1e6 * (i(vi_ra) + i(vi_rb))
let release_setting_ua = -1e6 * i(vi_rel)
print iq_setting_ua sum_setting_ua bias_setting_ua sense_amps_setting_ua sense_paths_setting_ua
print reference_setting_ua preset_setting_ua regulators_setting_ua release_setting_ua

* SET tied to VDDG
let supply = v(vddg) - v(com)
set top = $&supply
alter vset dc = $top
op
let iq_top_ua = -1e6 * i(vsupply)
let sum_top_ua = -1e6 * i(vsupply2)
let bias_top_ua = -1e6 * i(vi_bias)
let sense_amps_top_ua = -1e6 * (i(vi_aa) + i(vi_ab))
let sense_paths_top_ua = -1e6 * (i(vi_pa) + i(vi_pb))
let reference_top_ua = -1e6 * i(vi_ref)
let preset_top_ua = -1e6 * i(vi_pre)
let regulators_top_ua = -1e6 * (i(vi_ra) + i(vi_rb))
let release_top_ua = -1e6 * i(vi_rel)
print iq_top_ua sum_top_ua bias_top_ua sense_amps_top_ua sense_paths_top_ua
print reference_top_ua preset_top_ua regulators_top_ua release_top_ua

* highest draw over the setting, ramped from 0.80 V to VDDG and back in 2 ms
* because a DC sweep lands on either state of the release detector's hysteresis
alter vset pwl = [ 0 0.8 1m $top 2m 0.8 ]
tran 0.5u 2m
let iq = -1e6 * i(vsupply)
let iq_highest_ua = vecmax(iq)
let set_v = v(set) - v(com)
let iq_highest_set_v = vecmax(set_v * (iq ge iq_highest_ua))

* SET span, both ramps together, over which the draw leaves less than the
* lockout's 20 uA under 100 uA
let points = length(time)
let steps = time[1, points - 1] - time[0, points - 2]
let over = iq[0, points - 2] gt 80
let iq_over_80_mv = 1000 * mean(steps * over) * (points - 1) * ($top - 0.8) / 1m
print iq_highest_ua iq_highest_set_v iq_over_80_mv
.endc
.end
