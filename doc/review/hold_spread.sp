* hold_spread: the hold threshold in % of the limit over 100 mismatch copies of the sense copies, the comparison cell and the hold sink, at tt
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
.include {root}/build/xschem/limiter.spice
.temp {temp}
.option seed=1

* One copy of everything that sets the two thresholds of a sense path: its
* sense_copy cell (MP, MK, MKR, MKH) with MP's drain held at COM, its
* comparison cell with MD fed the nominal Iref, and the regulator's MHS. Every
* instance draws its own offsets. C is held at V(D), as the error amplifier
* holds it while the loop regulates, so the limit is where MK and MCA carry the
* same current. The hold threshold is where MKH and MHS carry the same current
* with H at the switching point of H's inverter. MHS and the inverter carry
* the regulator's sizes of design/limiter.json, written out by hand.
.subckt hold_copy G TRIP VDDG COM
Vx X COM 0
Xcopy X C VDDG H G VDDG sense_copy
Iref VDDG D 5u
Xcmp D C CB COM comparison
Ecb CB COM D COM 1
Ec limit_level COM D COM 1
Vc limit_level C 0
XMHS H D COM COM sky130_fd_pr__nfet_g5v0d10v5 L=8 W=5 nf=5 m=1
Eh hold_level COM TRIP COM 1
Vh hold_level H 0
.ends

.subckt hold_ten G TRIP VDDG COM
X0 G TRIP VDDG COM hold_copy
X1 G TRIP VDDG COM hold_copy
X2 G TRIP VDDG COM hold_copy
X3 G TRIP VDDG COM hold_copy
X4 G TRIP VDDG COM hold_copy
X5 G TRIP VDDG COM hold_copy
X6 G TRIP VDDG COM hold_copy
X7 G TRIP VDDG COM hold_copy
X8 G TRIP VDDG COM hold_copy
X9 G TRIP VDDG COM hold_copy
.ends

Vcom COM 0 0
Vsupply VDDG COM {vdd}
* source-gate voltage of every pass device, swept through both thresholds
Vgate VDDG G 1.4

* H's inverter with its input tied to its output sits at its switching point.
* H is held there instead of left to swing, because with H floating every
* point of a coarse sweep fell back to gmin stepping.
XMHP TRIP TRIP VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XMHN TRIP TRIP COM COM sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
X0 G TRIP VDDG COM hold_ten
X1 G TRIP VDDG COM hold_ten
X2 G TRIP VDDG COM hold_ten
X3 G TRIP VDDG COM hold_ten
X4 G TRIP VDDG COM hold_ten
X5 G TRIP VDDG COM hold_ten
X6 G TRIP VDDG COM hold_ten
X7 G TRIP VDDG COM hold_ten
X8 G TRIP VDDG COM hold_ten
X9 G TRIP VDDG COM hold_ten

.control
dc vgate 1.38 1.50 1m

* each copy's threshold against its own limit, both as sense currents
* A crossing outside the sweep leaves its current at 0, and the division
* below then stops the run instead of reusing the last copy's figure.
let total = 0
let squares = 0
let hold_low_pct = 1000
let hold_high_pct = 0
let copies_above_limit = 0
foreach tens 0 1 2 3 4 5 6 7 8 9
  foreach ones 0 1 2 3 4 5 6 7 8 9
    let sense = i(v.x{$tens}.x{$ones}.vx)
    let limit_balance = i(v.x{$tens}.x{$ones}.vc)
    let hold_balance = i(v.x{$tens}.x{$ones}.vh)
    let limit_sense = 0
    let hold_sense = 0
    meas dc limit_sense find sense when limit_balance=0
    meas dc hold_sense find sense when hold_balance=0
    let threshold = 100 / (limit_sense / hold_sense)
    let total = total + threshold
    let squares = squares + threshold * threshold
    let hold_low_pct = (threshold lt hold_low_pct) ? threshold : hold_low_pct
    let hold_high_pct = (threshold gt hold_high_pct) ? threshold : hold_high_pct
    let copies_above_limit = copies_above_limit + (threshold ge 100)
  end
end

* sample mean and sigma of the 100 copies
let hold_mean_pct = total / 100
let hold_sigma_pct = sqrt((squares - total * total / 100) / 99)
let hold_margin_sigma = (100 - hold_mean_pct) / hold_sigma_pct
let trip_v = v(trip)[0]
print trip_v hold_mean_pct hold_sigma_pct hold_low_pct hold_high_pct copies_above_limit hold_margin_sigma
.endc
.end
