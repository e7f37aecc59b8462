* quiescent_branches: the quiescent bench's operating point at ff_hot, with res_xhigh_po low, summed by term from each device's current
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {pdk_root}/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include {pdk_root}/sky130A/libs.tech/combined/corners/ff.spice
.include {pdk_root}/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include {pdk_root}/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include {pdk_root}/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.include {root}/build/xschem/limiter.spice
.temp {temp}

* The kit's library sections carry no resistor corner, so this deck includes
* the ff and res low files as the sign-off's ff_hot corner does, and runs there only.
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8
Ra A COM 1k
Rb B COM 1k
Xdut A B SET VDDG COM limiter

.control
op
let iq_ua = -1e6 * i(vsupply)
let bias_ua = 1e6 * (abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]))
let sense_amps_ua = 1e6 * (abs(@m.xdut.xaa.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xaa.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xaa.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xab.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xab.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xab.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]))
let reference_amp_ua = 1e6 * (abs(@m.xdut.xref.xar.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xref.xar.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xref.xar.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]))
let ea_eb_ua = 1e6 * (abs(@m.xdut.xra.xe.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xra.xe.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xra.xe.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xrb.xe.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xrb.xe.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xrb.xe.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]))
let reference_ua = 1e6 * (abs(@m.xdut.xref.xmr1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xref.xmr2.msky130_fd_pr__pfet_g5v0d10v5[id]))
let preset_ua = 1e6 * (abs(@m.xdut.xpre.xmrs.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpre.xmcs.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xref.xmr3.msky130_fd_pr__pfet_g5v0d10v5[id]))
let clamps_ua = 1e6 * (abs(@m.xdut.xra.xmle.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xrb.xmle.msky130_fd_pr__nfet_g5v0d10v5[id]))
let sense_offset_ua = 1e6 * (abs(@m.xdut.xpa.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpa.xmk.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpa.xmkr.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpa.xmkh.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpb.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpb.xmk.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpb.xmkr.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xpb.xmkh.msky130_fd_pr__pfet_g5v0d10v5[id]))
let release_ua = 1e6 * (abs(@m.xdut.xrel.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]))
let followers_ua = 1e6 * (abs(@m.xdut.xra.xmf.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xrb.xmf.msky130_fd_pr__nfet_g5v0d10v5[id]))
let sum_ua = bias_ua + sense_amps_ua + reference_amp_ua + ea_eb_ua + reference_ua + preset_ua + clamps_ua + sense_offset_ua + release_ua + followers_ua
print iq_ua sum_ua bias_ua sense_amps_ua reference_amp_ua ea_eb_ua reference_ua preset_ua clamps_ua sense_offset_ua release_ua followers_ua
.endc
.end
