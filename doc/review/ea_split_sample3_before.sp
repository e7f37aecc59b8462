* ea_split_sample3_before: the 10 mH step, A to B, on the third mismatch sample at tt_3v0 with the gate amplifier in the tree
.param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {pdk_root}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include {pdk_root}/sky130A/libs.tech/combined/corners/tt.spice
.include {pdk_root}/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include {pdk_root}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include {pdk_root}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
* the seed of the sign-off's third mismatch sample at tt_3v0
.option seed=3
.include {root}/build/xschem/limiter.spice
.temp {temp}

Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8
Vsa sa 0 pwl(0 0.5 5u 0.5 5.1u 8)
Rload sa sl 50
Lload sl A 10m
Vsb B 0 0
Xdut A B SET VDDG COM limiter

.control
tran 10n 126u
let current = 1000 * (v(sa) - v(sl)) / 50
meas tran limit_ab_ma find current at=65u
meas tran i20_ab_ma find current at=25u
let error = abs(current / limit_ab_ma - 1)
meas tran entry_ab when error=0.05 fall=last from=5u to=126u
let settle_ab_us = (entry_ab - 5u) * 1e6
print limit_ab_ma i20_ab_ma settle_ab_us
.endc
.end
