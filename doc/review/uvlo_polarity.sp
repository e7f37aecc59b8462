* uvlo_polarity: 8 V across the locked-out pair in each direction
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
.temp {temp}

* MA and MB on their own floating VDDG, COM as body
* Junction areas are those of one drawn finger. Without them the model's
* drain junction is not that of a real device, and this case turns on it.
.subckt pair a b ga gb com vddg
XMA a ga com com sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 m=100
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB b gb com com sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 m=100
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
Vsupply vddg com {vdd}
Rfloat com 0 1G
.ends

Vsource high 0 8

* GB left at VDDG, GA clamped to COM
Rload1 high a1 50
X1 a1 0 com1 vddg1 com1 vddg1 pair
Rload2 high b2 50
X2 0 b2 com2 vddg2 com2 vddg2 pair

* both gates clamped to COM
Rload3 high a3 50
X3 a3 0 com3 com3 com3 vddg3 pair
Rload4 high b4 50
X4 0 b4 com4 com4 com4 vddg4 pair

.control
op
let gb_high_ab_ua = 1e6 * (8 - v(a1)) / 50
let gb_high_ba_ma = 1e3 * (8 - v(b2)) / 50
let gb_high_com_v = v(com2)
let gb_high_junction_ma = 1e3 * @m.x2.xma.msky130_fd_pr__nfet_g5v0d10v5[ibd]
let clamped_ab_ua = 1e6 * (8 - v(a3)) / 50
let clamped_ba_ua = 1e6 * (8 - v(b4)) / 50
print gb_high_ab_ua gb_high_ba_ma gb_high_com_v gb_high_junction_ma
print clamped_ab_ua clamped_ba_ua
.endc
.end
