#!/usr/bin/env bash
# ============================================================================
# power.sh  the logic's power with a loop run's activity
# ============================================================================
set -euo pipefail

fail() { echo "power: $*" >&2; exit 1; }
usage="usage: power.sh [--from-ps T] [--to-ps T] LOG [OUT]"

# ---- settings ----
# LOG and OUT count from the caller's folder.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
window=()
while [ $# -gt 0 ]; do
  case "$1" in
    --from-ps|--to-ps) [ $# -ge 2 ] || fail "$usage"; window+=("$1" "$2"); shift 2 ;;
    -*) fail "$usage" ;;
    *) break ;;
  esac
done
[ $# -ge 1 ] && [ $# -le 2 ] || fail "$usage"
[ -r "$1" ] || fail "no monitor log at $1"
log=$(realpath "$1")
out=${2:-$root/build/power}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
period_ns=10.0   # CKR at f_R

command -v sta >/dev/null || fail "sta is not on PATH"
command -v python3 >/dev/null || fail "python3 is not on PATH"
[ -r "$liberty" ] || fail "no liberty at $liberty"

wire_load=$(sed -n 's/^ *default_wire_load *: *"\([^"]*\)".*/\1/p' "$liberty" | head -n 1)
vdd=$(sed -n 's/^ *nom_voltage *: *\([0-9.]*\).*/\1/p' "$liberty" | head -n 1)
[[ $vdd =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "no nom_voltage in $liberty"

rm -f "$out/activity.txt" "$out/power.log"

# ---- synthesis ----
# The netlist is that of `make timing`: mapped at the slow library, analysed here at tt.
bash flow/synth.sh "$out"

# ---- activity ----
taps=$(sed -n 's/^ *input *\[\([0-9]*\):0\] *therm *;.*/\1/p' "$out/adpll_logic.v" | head -n 1)
[[ $taps =~ ^[0-9]+$ ]] || fail "no therm port in the netlist"
python3 flow/activity.py --nt $((taps + 1)) "${window[@]}" "$log" >"$out/activity.txt" \
  || fail "no activity from $log"

# ---- power ----
export POWER_OUT=$out POWER_LIBERTY=$liberty POWER_WIRE_LOAD=$wire_load POWER_VDD=$vdd
export POWER_PERIOD_NS=$period_ns POWER_ACTIVITY=$out/activity.txt
if ! sta -no_init -no_splash -exit flow/power.tcl >"$out/power.log" 2>&1; then
  tail -n 20 "$out/power.log" >&2
  fail "sta failed (log in $out/power.log)"
fi
if grep -E '^Error|not found|unclocked|combinational loop' "$out/power.log" >&2; then
  fail "sta reported the problems above (log in $out/power.log)"
fi

# ---- figures ----
figures=$(sed -n 's/^result //p' "$out/power.log")
number='[0-9]+(\.[0-9]+)?'
for name in logic_power_mw logic_clock_pins_mw logic_internal_mw logic_switching_mw \
            logic_port_nets_mw logic_leakage_mw logic_area_um2; do
  grep -Eq "^$name = $number\$" <<<"$figures" || fail "$name missing or not a number"
done
for name in logic_flops logic_cells; do
  grep -Eq "^$name = [1-9][0-9]*\$" <<<"$figures" || fail "$name missing"
done

grep '^note: ' "$out/power.log" || true
echo "note: $(head -n 1 "$out/activity.txt" | sed 's/^# //') of TRACK in $log"
echo "note: unrouted netlist, no clock tree; nets carry the library's wire load (${wire_load:-none})"
echo "note: the flops' and gates' data activity is OpenSTA's propagation from the inputs alone"
echo "$figures"
