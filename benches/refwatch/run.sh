#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# run.sh
# Reference watchdog bench at tt, ss_hot and ff_cold, or a corner list
# ------------------------------------------------------------------------------------------------
# usage: bash benches/refwatch/run.sh   (from the repository, after `make cells`)
#   RUN    run folder, default build/refwatch
#   CELLS  folder holding refwatch.spice, default build/cells
#   CORNERS  corners to run, default "tt ss_hot ff_cold"; the crossings ff_hot and ss_cold can
#            be added, e.g. CORNERS="tt ss_hot ff_cold ff_hot ss_cold"
# Under signoff (SIGNOFF_CORNER set) it runs that corner alone, in $SIGNOFF_DIR, with the corner's
# header and the cell's netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run=${RUN:-$root/build/refwatch}
cells=${CELLS:-$root/build/cells}
netlist=$cells/refwatch.spice
corners=${CORNERS:-tt ss_hot ff_cold}
if [ -n "${SIGNOFF_CORNER:-}" ]; then
  run=$SIGNOFF_DIR
  netlist=$SIGNOFF_NETLIST
  corners=$SIGNOFF_CORNER
fi
kit=$PDK_ROOT/sky130A/libs.tech/combined
mkdir -p "$run"
[ -s "$netlist" ] || { echo "run.sh: no $netlist: run make cells"; exit 1; }

# corner headers, as benches/loop/main.py writes them
header() {
  local proc=$1 vdd=$2 temp=$3 res=$4 cap=$5
  local rescap=res_${res}__cap_${cap} resf=${res/typical/nom} capf=${cap/typical/nom}
  echo "* the kit's combined models"
  echo ".param MC_MM_SWITCH=0"
  echo ".param MC_PR_SWITCH=0"
  echo ".param corner_factor=1"
  echo ".param process_mc_factor=1"
  echo ".param mismatch_factor=1"
  for f in continuous/parameters_fet_$proc.spice continuous/parameters_res_$resf.spice \
           continuous/parameters_cap_$capf.spice continuous/models_global.spice \
           continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
           continuous/models_resistors.spice continuous/models_capacitors.spice \
           corners/$proc.spice corners/$proc/specialized_cells.spice rescap/$rescap.spice \
           rescap/${rescap}__lin.spice; do
    echo ".include $kit/$f"
  done
  echo ".option seed=1"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
}

# decks, at most three runs at once
# The crossings take the CKR lag and top code of the main corner at their supply (the deck picks
# both by supply): ff_hot those of ss_hot, ss_cold those of ff_cold.
declare -A corner=([tt]="tt 1.8 27 typical typical" [ss_hot]="ss 1.71 125 high high"
                   [ff_cold]="ff 1.89 -40 low low" [ff_hot]="ff 1.71 125 low low"
                   [ss_cold]="ss 1.89 -40 high high")
if [ -z "${SIGNOFF_CORNER:-}" ]; then
  for c in $corners; do
    [ -n "${corner[$c]:-}" ] || { echo "run.sh: unknown corner $c"; exit 1; }
  done
fi
pids=()
for c in $corners; do
  if [ ${#pids[@]} -ge 3 ]; then
    wait "${pids[0]}"
    pids=("${pids[@]:1}")
  fi
  d=$run/$c
  mkdir -p "$d"
  if [ -n "${SIGNOFF_CORNER:-}" ]; then
    { cat "$SIGNOFF_HEADER"; echo ".param vdd=$SIGNOFF_VDD"; } >"$d/header.spice"
  else
    header ${corner[$c]} >"$d/header.spice"
  fi
  { head -n 1 "$here/refwatch.sp"
    echo ".include $d/header.spice"
    tail -n +2 "$here/refwatch.sp" |
      sed "s#^\.include \.\./\.\./build/cells/refwatch\.spice#.include $netlist#"
  } >"$d/refwatch.sp"
  (cd "$d" && ngspice -b refwatch.sp >ngspice.log 2>&1; echo $? >rc) &
  pids+=($!)
done
wait "${pids[@]}"

# figures and targets
status=0
failures=0
check() {  # name low high
  local v
  v=$(awk -v n="$1" '$1 == n && $2 == "=" {print $3}' "$run"/figures.txt | tail -n 1)
  if [ -z "$v" ]; then
    echo "run.sh: figure $1 missing"
    status=1
    failures=$((failures + 1))
  elif ! awk -v v="$v" -v a="$2" -v b="$3" 'BEGIN {exit !(v >= a && v <= b)}'; then
    echo "run.sh: $1 = $v outside $2 .. $3"
    failures=$((failures + 1))
  fi
}
: >"$run/figures.txt"
for c in $corners; do
  d=$run/$c
  # the false-set probes (tx) are expected to find no edge; every other measure is checked in the deck
  if [ "$(cat "$d/rc" 2>/dev/null)" != 0 ] ||
     grep -i "error\|fatal\|abort\|too small" "$d/ngspice.log" | grep -qv "measure  tx  when"; then
    echo "run.sh: $c run failed (see $d/ngspice.log)"
    status=1
  fi
  grep -E '^[a-z_0-9@]+ = ' "$d/ngspice.log" | sed "s/@/$c/" | tee -a "$run/figures.txt"
done

# The supply limit is what the 0.9 mW of counter, retimer and ref_watch leaves after the other two
# (96 + 103 uA at 0.8 GHz, tt).
declare -A ftop=([tt]=1380 [ss_hot]=1250 [ff_cold]=1510 [ff_hot]=1250 [ss_cold]=1510)
for c in $corners; do
  for f in 450 800 ${ftop[$c]}; do
    check set_tv_${c}_$f 64 72
  done
  check set_tv_high_${c}_800 64 72
  check false_sets_$c 0 0
  check half_clears_$c 0 0
  check sticky_$c 1 1
  check clear_$c 1 1
  check clear_width_min_tv_$c 0.3 99
  check current_ua_$c 0 300
done

# MOS instances of the block (an instance with m= counts once)
mos=$(awk '
  /^\.subckt/ {name = tolower($2); next}
  /^\.ends/ {name = ""; next}
  name != "" && /^[xX]/ {
    line = $0; sub(/[ \t][;$].*/, "", line); sub(/[ \t]+$/, "", line); n = split(line, t, /[ \t]+/); last = ""
    for (i = 2; i <= n; i++) { if (t[i] ~ /=/) break; last = tolower(t[i]) }
    if (last ~ /^sky130_fd_pr__[np]fet/) own[name]++; else use[name, last]++
  }
  END { print total("refwatch") }
  function total(s,   k, p, sum) {
    sum = own[s]
    for (k in use) { split(k, p, SUBSEP); if (p[1] == s) sum += use[k] * total(p[2]) }
    return sum
  }' "$netlist")
# The block's MOS count is printed against its aim of 80 (the whole deck aims at 1,200); it is a
# listed miss, not one of the failures.
echo "mos_instances = $mos" | tee -a "$run/figures.txt"
[ -n "$mos" ] && [ "$mos" -le 80 ] || echo "MISS mos_instances = ${mos:-none} over the aim of 80 (listed miss)"
echo "failures = $failures"
exit $status
