#!/usr/bin/env bash
# Review decks at their corners
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds sky130A}"

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/review
workers=2
export OMP_NUM_THREADS=1 LC_ALL=C

# corners
declare -A process=([tt]=tt [ss_cold]=ss [ff_hot]=ff)
declare -A temp=([tt]=27 [ss_cold]=-40 [ff_hot]=125)
declare -A vdd=([tt]=3.3 [ss_cold]=3.0 [ff_hot]=3.3)

# decks, their corners and the figures each must print
decks=(set_release uvlo_polarity settle_ceiling)
declare -A corners=(
  [set_release]="tt ss_cold ff_hot"
  [uvlo_polarity]="tt ss_cold ff_hot"
  [settle_ceiling]="ff_hot"
)
declare -A names=(
  [set_release]="ratio_w10l1 rset_w10l1_v md_w10l1_v ratio_w4l4 rset_w4l4_v md_w4l4_v demand_5ohm_ma"
  [uvlo_polarity]="gb_high_ab_ua gb_high_ba_ma gb_high_com_v gb_high_junction_ma clamped_ab_ua clamped_ba_ua"
  [settle_ceiling]="pair_ron_ohm settle_ron5_us settle_ron8p5_us settle_ron15_us settle_pair_us ceiling_18us_ma"
)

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
  if grep -iE 'error|abort|singular|too small|no such|not found' "$log" >&2; then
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
