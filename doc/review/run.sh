#!/usr/bin/env bash
# Review decks at their corners
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds sky130A}"

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/review
workers=3
export OMP_NUM_THREADS=1 LC_ALL=C

# corners
# The resistor corners of the specification (res high at ss, low at ff) are
# not in the kit's library sections, so every deck here runs typical res_xhigh_po.
declare -A process=([tt]=tt [tt_3v0]=tt [ss_hot]=ss [ss_cold]=ss [ff_hot]=ff [ff_cold]=ff)
declare -A temp=([tt]=27 [tt_3v0]=27 [ss_hot]=125 [ss_cold]=-40 [ff_hot]=125 [ff_cold]=-40)
declare -A vdd=([tt]=3.3 [tt_3v0]=3.0 [ss_hot]=3.0 [ss_cold]=3.0 [ff_hot]=3.3 [ff_cold]=3.3)

# decks, their corners and the figures each must print
decks=(set_release uvlo_polarity settle_ceiling quiescent_terms quiescent_terms_before
       release_threshold release_takeover release_takeover_l release_ramp release_ramp_l
       release_step_l released_junction set_glitch near_release_3v0 ea_mirror step_50ohm step_10mh
       step_10mh_before loop_margin loop_margin_before loop_margin_high setting_ramp
       setting_dc_sweep return_high_setting return_high_setting_before low_setting_step low_setting quiescent_branches
       ea_split_sample3 ea_split_sample3_before preset_restore hold_release quiescent_near_release hold_50ohm hold_spread)
declare -A corners=(
  [set_release]="tt ss_cold ff_hot"
  [uvlo_polarity]="tt ss_cold ff_hot"
  [settle_ceiling]="ff_hot"
  [quiescent_terms]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [quiescent_terms_before]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [release_threshold]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [release_takeover]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [release_takeover_l]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [release_ramp]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [release_ramp_l]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [release_step_l]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [released_junction]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [set_glitch]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [near_release_3v0]="tt_3v0 ss_hot ss_cold"
  [ea_mirror]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [step_50ohm]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [step_10mh]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [loop_margin]="tt tt_3v0 ss_hot ff_hot ff_cold"
  [loop_margin_before]="tt tt_3v0 ss_hot ff_hot ff_cold"
  [loop_margin_high]="tt tt_3v0 ss_hot ff_hot ff_cold"
  [step_10mh_before]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [setting_ramp]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [setting_dc_sweep]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [return_high_setting]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [return_high_setting_before]="ss_hot ss_cold"
  [low_setting_step]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [low_setting]="tt"
  [quiescent_branches]="ff_hot"
  [ea_split_sample3]="tt_3v0"
  [ea_split_sample3_before]="tt_3v0"
  [hold_spread]="tt"
  [preset_restore]="tt tt_3v0 ss_hot ss_cold ff_hot ff_cold"
  [hold_release]="tt_3v0 ss_hot ss_cold ff_hot"
  [quiescent_near_release]="tt ff_hot ff_cold"
  [hold_50ohm]="tt_3v0 ss_hot ss_cold"
)
declare -A names=(
  [set_release]="ratio_w10l1 rset_w10l1_v md_w10l1_v ratio_w4l4 rset_w4l4_v md_w4l4_v demand_5ohm_ma"
  [uvlo_polarity]="gb_high_ab_ua gb_high_ba_ma gb_high_com_v gb_high_junction_ma clamped_ab_ua clamped_ba_ua"
  [settle_ceiling]="pair_ron_ohm settle_ron5_us settle_ron8p5_us settle_ron15_us settle_pair_us ceiling_18us_ma"
  [quiescent_terms]="iq_nominal_ua sum_nominal_ua bias_nominal_ua sense_amps_nominal_ua sense_paths_nominal_ua reference_nominal_ua preset_nominal_ua regulators_nominal_ua release_nominal_ua iq_setting_ua sum_setting_ua bias_setting_ua sense_amps_setting_ua sense_paths_setting_ua reference_setting_ua preset_setting_ua regulators_setting_ua release_setting_ua iq_top_ua sum_top_ua bias_top_ua sense_amps_top_ua sense_paths_top_ua reference_top_ua preset_top_ua regulators_top_ua release_top_ua iq_highest_ua iq_highest_set_v iq_over_80_mv"
  [quiescent_terms_before]="iq_nominal_ua sum_nominal_ua bias_nominal_ua sense_amps_nominal_ua sense_paths_nominal_ua reference_nominal_ua preset_nominal_ua regulators_nominal_ua release_nominal_ua iq_setting_ua sum_setting_ua bias_setting_ua sense_amps_setting_ua sense_paths_setting_ua reference_setting_ua preset_setting_ua regulators_setting_ua release_setting_ua iq_top_ua sum_top_ua bias_top_ua sense_amps_top_ua sense_paths_top_ua reference_top_ua preset_top_ua regulators_top_ua release_top_ua iq_highest_ua iq_highest_set_v iq_over_80_mv"
  [release_threshold]="release_v return_v release_hyst_mv gate_off_v release_edges rising_draw_ua rising_busy_mv falling_draw_ua falling_busy_mv"
  [release_takeover]="released_ab_ma limit_ab_ma over3_ab_us gate_ab_us settle_ab_us low_ab_ma high_ab_v released_ba_ma limit_ba_ma over3_ba_us gate_ba_us settle_ba_us low_ba_ma high_ba_v"
  [release_takeover_l]="released_ab_ma limit_ab_ma over3_ab_us gate_ab_us settle_ab_us low_ab_ma high_ab_v released_ba_ma limit_ba_ma over3_ba_us gate_ba_us settle_ba_us low_ba_ma high_ba_v"
  [release_ramp]="release_v return_v release_hyst_mv crossings limit_0p8_ma limit_1p23_ma before_release_ma low_return_ma final_ma high_a_v dip_b_mv"
  [release_ramp_l]="release_v return_v release_hyst_mv crossings limit_0p8_ma limit_1p23_ma before_release_ma low_return_ma final_ma high_a_v dip_b_mv"
  [release_step_l]="final_ab_ma droop_ab_mv dip_ab_mv high_ab_v final_ba_ma droop_ba_mv dip_ba_mv high_ba_v"
  [released_junction]="released_ma dip_mv junction_ma"
  [set_glitch]="held_ma glitch_peak_ma glitch_low_ma glitch_settle_us glitch_released pulse_peak_ma pulse_low_ma pulse_settle_us"
  [near_release_3v0]="near_ab_ma near_peak_ab_ma near_settle_ab_us near_rel_ab_v near_ba_ma near_peak_ba_ma near_settle_ba_us near_rel_ba_v"
  [ea_mirror]="out_new_v out_old_v iq_new_ua iq_old_ua dc_gain_new_db dc_gain_old_db unity_new_hz unity_old_hz phase_new_deg phase_old_deg lag300k_new_deg lag300k_old_deg fall_new_us fall_old_us rise_new_us rise_old_us"
  [step_50ohm]="limit_ab_ma peak_ab_ma peak_ab_ratio settle_ab_us dip_ab_mv low_ab_ma limit_ba_ma peak_ba_ma peak_ba_ratio settle_ba_us dip_ba_mv low_ba_ma dip_mv peak_v ga_above_mv"
  [step_10mh]="limit_ab_ma settle_ab_us high_ab_v limit_ba_ma settle_ba_us high_ba_v peak_v"
  [step_10mh_before]="limit_ab_ma settle_ab_us high_ab_v limit_ba_ma settle_ba_us high_ba_v peak_v"
  [loop_margin]="op_ab_ma gate_ab_v crossings_ab pm_ab_deg crossover_ab_khz op_ba_ma gate_ba_v crossings_ba pm_ba_deg crossover_ba_khz op_l_ab_ma gate_l_ab_v crossings_l_ab pm_l_ab_deg crossover_l_ab_khz op_l_ba_ma gate_l_ba_v crossings_l_ba pm_l_ba_deg crossover_l_ba_khz"
  [loop_margin_before]="op_ab_ma gate_ab_v crossings_ab pm_ab_deg crossover_ab_khz op_ba_ma gate_ba_v crossings_ba pm_ba_deg crossover_ba_khz op_l_ab_ma gate_l_ab_v crossings_l_ab pm_l_ab_deg crossover_l_ab_khz op_l_ba_ma gate_l_ba_v crossings_l_ba pm_l_ba_deg crossover_l_ba_khz"
  [loop_margin_high]="op_ab_ma gate_ab_v crossings_ab pm_ab_deg crossover_ab_khz op_ba_ma gate_ba_v crossings_ba pm_ba_deg crossover_ba_khz op_l_ab_ma gate_l_ab_v crossings_l_ab pm_l_ab_deg crossover_l_ab_khz op_l_ba_ma gate_l_ba_v crossings_l_ba pm_l_ba_deg crossover_l_ba_khz"
  [setting_ramp]="ramp_0_ma ramp_0p1_ma ramp_0p2_ma ramp_0p3_ma ramp_0p8_ma ramp_1p23_ma window_low_v window_high_v ramp_linearity_pct ramp_slope_ma_per_v"
  [setting_dc_sweep]="dc_0p1_ma dc_0p2_ma dc_0p3_ma dc_0p8_ma dc_1p23_ma dc_window_low_v dc_highest_ma"
  [return_high_setting]="drop_1p2_low_ma drop_1p2_high_ma drop_1p2_mhz drop_1p5_low_ma drop_1p5_high_ma drop_1p5_mhz step_1p5_low_ma step_1p5_high_ma step_1p5_mhz step_1p2_low_ma step_1p2_high_ma step_1p2_mhz"
  [return_high_setting_before]="drop_1p2_low_ma drop_1p2_high_ma drop_1p2_mhz drop_1p5_low_ma drop_1p5_high_ma drop_1p5_mhz step_1p5_low_ma step_1p5_high_ma step_1p5_mhz step_1p2_low_ma step_1p2_high_ma step_1p2_mhz"
  [low_setting_step]="low_0p21_ma low_0p21_late_ma low_0p30_ma low_0p30_late_ma"
  [low_setting]="low_limit_ma d_v ca_v cb_v gb_v b_v"
  [quiescent_branches]="iq_ua sum_ua bias_ua sense_amps_ua reference_amp_ua ea_eb_ua reference_ua preset_ua clamps_ua sense_offset_ua release_ua followers_ua"
  [ea_split_sample3]="limit_ab_ma i20_ab_ma settle_ab_us"
  [ea_split_sample3_before]="limit_ab_ma i20_ab_ma settle_ab_us"
  [hold_spread]="trip_v hold_mean_pct hold_sigma_pct hold_low_pct hold_high_pct copies_above_limit hold_margin_sigma"
  [preset_restore]="t_fall_us dr_idle_v dr_low_v same_ma same_settle_us other_ma other_settle_us"
  [hold_release]="limit_ma ron_ohm held_85_15_pct released_85_15 settle_85_15_us held_85_60_pct released_85_60 settle_85_60_us held_88_15_pct released_88_15 settle_88_15_us held_88_60_pct released_88_60 settle_88_60_us held_95_15_pct released_95_15 settle_95_15_us held_95_60_pct released_95_60 settle_95_60_us"
  [quiescent_near_release]="limit_ma ron_ohm inverter_peak_ua peak_pct draw_at_peak_ua draw_low_ua"
  [hold_50ohm]="limit_ma ron_ohm ripple_1005_pct mean_1005_pct ripple_1020_pct mean_1020_pct ripple_1050_pct mean_1050_pct"
)

# decks named on the command line, or every deck
if (( $# )); then
  for deck in "$@"; do
    if [[ -z ${corners[$deck]:-} ]]; then
      echo "review: no deck named $deck" >&2
      exit 1
    fi
  done
  decks=("$@")
fi

simulate() {
  local folder=$1 status=0
  cd "$folder"
  ngspice -b deck.sp > ngspice.log 2>&1 || status=$?
  echo "$status" > status
}

# run copies
runs=()
for deck in "${decks[@]}"; do
  for corner in ${corners[$deck]}; do
    folder=$out/${deck}_$corner
    rm -rf "$folder"
    mkdir -p "$folder"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
    sed -e "s|{pdk_root}|$PDK_ROOT|g" \
        -e "s|{root}|$root|g" \
        -e "s|{process}|${process[$corner]}|g" \
        -e "s|{temp}|${temp[$corner]}|g" \
        -e "s|{vdd}|${vdd[$corner]}|g" \
        "$here/$deck.sp" > "$folder/deck.sp"
    runs+=("$deck $corner")
  done
done

for run in "${runs[@]}"; do
  read -r deck corner <<< "$run"
  while (( $(jobs -rp | wc -l) >= workers )); do
    wait -n || true
  done
  ( simulate "$out/${deck}_$corner" ) &
done
wait

# checks and figures
failed=0
for run in "${runs[@]}"; do
  read -r deck corner <<< "$run"
  folder=$out/${deck}_$corner
  log=$folder/ngspice.log
  status=$(cat "$folder/status")
  if [[ $status != 0 ]]; then
    echo "review: $deck at $corner: ngspice exited with status $status" >&2
    tail -n 20 "$log" >&2
    failed=1
    continue
  fi
  # A deck that pins the error amplifier defines it ahead of the netlist, and
  # ngspice's notice that it ignores the netlist's copy names error_amp.
  if grep -iE 'error|abort|singular|too small|no such|not found' "$log" \
      | grep -vE '^Warning: redefinition of \.subckt error_amp, ignored$' >&2; then
    echo "review: $deck at $corner: ngspice reported the lines above (build/review/${deck}_$corner/ngspice.log)" >&2
    failed=1
    continue
  fi
  for name in ${names[$deck]}; do
    line=$(grep -E "^$name = [-+0-9.eE]+\$" "$log" || true)
    if [[ -z $line ]]; then
      echo "review: $deck at $corner printed no number for $name (build/review/${deck}_$corner/ngspice.log)" >&2
      failed=1
      continue
    fi
    printf '%s %s %s = %.4g\n' "$deck" "$corner" "$name" "${line#* = }"
  done
done
exit "$failed"
