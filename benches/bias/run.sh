#!/bin/bash
# ------------------------------------------------------------------------------------------------
# run.sh  bias benches at the four corners, two runs at a time
# ------------------------------------------------------------------------------------------------
# Usage: benches/bias/run.sh RUN_DIR [DECK...]   (decks default to bias.sp and bias_dco.sp)
# The fourth corner, ss_cold (ss, 1.71 V, -40 C, high R and C), is where the slow process and the
# cold reference current cross. Needs build/cells/dco.spice (make cells).
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=$(mkdir -p "${1:?run folder}" && cd "$1" && pwd)
shift
decks=${*:-bias.sp bias_dco.sp}
mkdir -p "$run"
kit=$PDK_ROOT/sky130A/libs.tech/combined

header() {  # corner process vdd temp res cap
  local rf=${5/typical/nom} cf=${6/typical/nom} rc=res_$5__cap_$6
  {
    echo "* $1"
    printf '.param %s\n' MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
    for f in continuous/parameters_fet_$2.spice continuous/parameters_res_$rf.spice \
             continuous/parameters_cap_$cf.spice continuous/models_global.spice \
             continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
             continuous/models_resistors.spice continuous/models_capacitors.spice corners/$2.spice \
             corners/$2/specialized_cells.spice rescap/$rc.spice rescap/${rc}__lin.spice; do
      echo ".include $kit/$f"
    done
    echo ".option seed=1"
    echo ".temp $4"
    echo ".param vdd=$3"
  } >"$run/h_$1.spice"
}
header tt      tt 1.8  27  typical typical
header ss_hot  ss 1.71 125 high    high
header ff_cold ff 1.89 -40 low     low
header ss_cold ss 1.71 -40 high    high

jobs=()
for deck in $decks; do
  for corner in tt ss_hot ff_cold ss_cold; do
    out=$run/${deck%.sp}_$corner
    { head -1 "$here/$deck"; echo ".include $run/h_$corner.spice"
      tail -n +2 "$here/$deck" | sed "s|\.\./\.\./|$root/|"; } >"$out.sp"
    jobs+=("$out")
  done
done

status=0
for ((i = 0; i < ${#jobs[@]}; i += 2)); do
  pids=()
  for out in "${jobs[@]:i:2}"; do
    (cd "$run" && ngspice -b "$out.sp" >"$out.log" 2>&1) & pids+=($!)
  done
  for p in "${pids[@]}"; do wait "$p" || status=1; done
done

for out in "${jobs[@]}"; do
  echo "== $(basename "$out")"
  grep -E '^[a-z_]+ = ' "$out.log" || true
  if grep -qE '^(Error|bias:)|simulation\(s\) aborted|doAnalyses' "$out.log"; then
    grep -E '^(Error|bias:)' "$out.log"; status=1
  fi
done
exit $status
