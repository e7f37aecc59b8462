* released_junction: the pair with drawn junction areas and both gates at VDDG, passing 8 V into 50 ohm as the released switch does
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
.temp {temp}

* The limiter's netlist draws no junction areas, so the drain junction of the
* device in reverse is modelled here with the areas of one drawn finger. MB's
* body is fed through its own 0 V source to read what that junction carries.
Rfloat com 0 1G
Vsupply vddg com {vdd}
Vsource sa 0 8
Rload sa a 50
XMA a vddg com com sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 m=100
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB 0 vddg com body sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 m=100
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
Vbody body com 0

.control
op
let released_ma = 1000 * (v(sa) - v(a)) / 50
let dip_mv = 1000 * (v(com) - 0)
let junction_ma = 1000 * i(vbody)
print released_ma dip_mv junction_ma
.endc
.end
