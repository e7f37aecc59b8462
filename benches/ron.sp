* ron: on resistance at 1 mA each way with SET at 0.80 V, then 1 V into 5 ohm with SET tied to VDDG

* the whole block floats on COM; 1 GOhm keeps COM defined
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* 1 mA forced into A and taken out of B at the bench ground; the 5 ohm path
* stays open until the second part
Itest 0 A dc 0
Vb B 0 dc 0
Vfive sf 0 dc 0
Rfive sf A 1e12

Xdut A B SET VDDG COM limiter

.control
alter itest dc = 1m
op
let ron_ab_ohm = (v(a) - v(b)) / 1m
print ron_ab_ohm

alter itest dc = -1m
op
let ron_ba_ohm = (v(b) - v(a)) / 1m
print ron_ba_ohm

* With SET tied to VDDG the limit must be released, so 1 V into 5 ohm asks for
* far more than the highest limit and both gates stay at VDDG. The droop is
* printed on every run, so a limit that is not released fails its row.
alter itest dc = 0
let supply = v(vddg) - v(com)
alter vset dc = supply
alter rfive = 5
alter vfive dc = 1
op
let current = (v(sf) - v(a)) / 5
let ron_5ohm_ohm = (v(a) - v(b)) / current
let droop_a = v(vddg) - v(xdut.ga)
let droop_b = v(vddg) - v(xdut.gb)
let gate_droop_mv = 1000 * ((droop_a gt droop_b) ? droop_a : droop_b)
let ron_5ohm_ma = 1000 * current
print ron_5ohm_ohm gate_droop_mv ron_5ohm_ma
.endc
.end
