* set_release: planned reference with SET at 1.00 V and with SET tied to VDDG
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
.temp {temp}

Vcom com 0 0
Vsupply vddg com {vdd}
Vset set com 1.0

* AR, MR, Rset, pfet diode mirror into MD
* AR is an ideal amplifier whose output swings from COM to VDDG.
.subckt reference set rset md vddg com wp=10 lp=1
Bar gr com v = v(vddg, com) * (0.5 + 0.5 * tanh(1000 * v(set, rset)))
XMR dr gr rset com sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
Rset rset com 200k
XPD dr dr vddg vddg sky130_fd_pr__pfet_g5v0d10v5 W={wp} L={lp}
XPM md dr vddg vddg sky130_fd_pr__pfet_g5v0d10v5 W={wp} L={lp}
XMD md md com com sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
.ends

* pfet diode 10/1 um
Xw10l1_set set rset1 md1 vddg com reference wp=10 lp=1
Xw10l1_rail vddg rset2 md2 vddg com reference wp=10 lp=1

* pfet diode 4/4 um
Xw4l4_set set rset3 md3 vddg com reference wp=4 lp=4
Xw4l4_rail vddg rset4 md4 vddg com reference wp=4 lp=4

* 1 V into 5 Ohm through the pair, both gates at VDDG
Vone one 0 1
Rload one a 5
XMA a gpair cpair cpair sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 m=100
XMB 0 gpair cpair cpair sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 m=100
Vgpair gpair cpair {vdd}
Rfloat cpair 0 1G

.control
op
let ratio_w10l1 = v(rset2) / v(rset1)
let rset_w10l1_v = v(rset2)
let md_w10l1_v = v(md2)
let ratio_w4l4 = v(rset4) / v(rset3)
let rset_w4l4_v = v(rset4)
let md_w4l4_v = v(md4)
let demand_5ohm_ma = 1000 * (1 - v(a)) / 5
print ratio_w10l1 rset_w10l1_v md_w10l1_v
print ratio_w4l4 rset_w4l4_v md_w4l4_v
print demand_5ohm_ma
.endc
.end
