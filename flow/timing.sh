#!/usr/bin/env bash
# ============================================================================
# timing.sh  synthesis timing run of the logic, slow corner
# ============================================================================
set -euo pipefail

fail() { echo "timing: $*" >&2; exit 1; }

# ---- settings ----
# The out dir and a TIMING_SDC given by the caller count from the caller's folder.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-$root/build/timing}
mkdir -p "$out"
out=$(cd "$out" && pwd)
sdc=${TIMING_SDC:-$root/flow/timing.sdc}
[ -r "$sdc" ] || fail "no constraints at $sdc"
sdc=$(realpath "$sdc")
cd "$root"

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
paths=10

command -v sta >/dev/null || fail "sta is not on PATH"
[ -r "$liberty" ] || fail "no liberty at $liberty"

# OpenSTA does not apply a library's default wire load on its own, so it is set by name.
wire_load=$(sed -n 's/^ *default_wire_load *: *"\([^"]*\)".*/\1/p' "$liberty" | head -n 1)

rm -f "$out/sta.log" "$out/paths.rpt"

export TIMING_OUT=$out TIMING_LIBERTY=$liberty TIMING_SDC=$sdc TIMING_WIRE_LOAD=$wire_load
export TIMING_PATHS=$paths

# ---- synthesis ----
bash flow/synth.sh "$out"

# ---- static timing ----
cat >"$out/sta.tcl" <<'STA'
set out $::env(TIMING_OUT)
read_liberty $::env(TIMING_LIBERTY)
read_verilog $out/adpll_logic.v
link_design adpll_logic
read_sdc $::env(TIMING_SDC)
if {$::env(TIMING_WIRE_LOAD) ne ""} {
  set_wire_load_model -name $::env(TIMING_WIRE_LOAD)
}

check_setup -verbose
report_checks -path_delay max -group_path_count $::env(TIMING_PATHS) -endpoint_path_count 1 \
  -fields {fanout cap slew} -digits 3 > $out/paths.rpt

proc point_name {pin} {
  if {[$pin is_top_level_port]} {
    return [get_full_name $pin]
  }
  return [get_full_name [get_cells -of_objects $pin]]
}

proc trim {value} {
  return [regsub {(\.\d*?)0+$} [format %.3f $value] {\1}]
}

# figures
set clock [lindex [all_clocks] 0]
set area 0.0
foreach cell [get_cells *] {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
}
puts "result period_ns = [regsub {\.$} [trim [get_property $clock period]] {.0}]"
puts "result setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "result cells = [llength [get_cells *]]"
puts "result area_um2 = [format %.1f $area]"

# worst paths, one an endpoint: start, end, slack and the cells between them
set rank 0
foreach path_end [find_timing_paths -path_delay max -group_path_count $::env(TIMING_PATHS) \
                    -endpoint_path_count 1 -sort_by_slack] {
  set path  [$path_end path]
  set start [point_name [[$path start_path] pin]]
  set levels 0
  foreach pin [$path pins] {
    if {[$pin is_top_level_port] || [get_property $pin direction] ne "output"} { continue }
    if {[point_name $pin] eq $start} { continue }
    incr levels
  }
  incr rank
  puts [format "result path %d: %s -> %s slack %.3f levels %d" $rank $start \
          [point_name [$path_end pin]] [sta::time_sta_ui [$path_end slack]] $levels]
}
STA

if ! sta -no_init -no_splash -exit "$out/sta.tcl" >"$out/sta.log" 2>&1; then
  tail -n 20 "$out/sta.log" >&2
  fail "sta failed (log in $out/sta.log)"
fi
if grep -E '^Error|not found|unclocked|combinational loop' "$out/sta.log" >&2; then
  fail "sta reported the problems above (log in $out/sta.log)"
fi

# ---- figures ----
figures=$(sed -n 's/^result //p' "$out/sta.log")
number='-?[0-9]+(\.[0-9]+)?'
for name in period_ns setup_slack_ns area_um2; do
  grep -Eq "^$name = $number\$" <<<"$figures" || fail "$name missing or not a number"
done
grep -Eq '^cells = [1-9][0-9]*$' <<<"$figures" || fail "cell count missing"
grep -Eq "^path 1: .* slack $number levels [0-9]+\$" <<<"$figures" || fail "no timed path"
slack=$(sed -n 's/^setup_slack_ns = //p' <<<"$figures")
awk -v s="$slack" 'BEGIN { exit !(s > -1000 && s < 1000) }' || fail "setup slack $slack is no real figure"

if [ -n "$wire_load" ]; then
  echo "note: unrouted netlist; nets carry only the library's default wire load ($wire_load)"
else
  echo "note: unrouted netlist; the library names no default wire load, so nets carry pin loads only"
fi
echo "$figures"
