* low_setting: the limiter at SET 0.16 V after a slow ramp from 0 V, 8 V into 50 ohm, A to B
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
.include {root}/build/xschem/limiter.spice
.temp {temp}

Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM pwl(0 0 20u 0 180u 0.16)
Vsource sa 0 8
Rload sa A 50
Vground B 0 0
Xdut A B SET VDDG COM limiter

.control
tran 0.1u 180u

* the line of the sweep bench gives about 3.8 mA at 0.16 V and tt
let limit_ma = 1000 * i(vground)
meas tran low_limit_ma find limit_ma at=179u
let d_com = v(xdut.d) - v(com)
let ca_com = v(xdut.ca) - v(com)
let cb_com = v(xdut.cb) - v(com)
let gb_com = v(xdut.gb) - v(com)
let b_com = v(b) - v(com)
meas tran d_v find d_com at=179u
meas tran ca_v find ca_com at=179u
meas tran cb_v find cb_com at=179u
meas tran gb_v find gb_com at=179u
meas tran b_v find b_com at=179u
print low_limit_ma d_v ca_v cb_v gb_v b_v
.endc
.end
