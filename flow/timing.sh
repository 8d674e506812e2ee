#!/usr/bin/env bash
# ============================================================================
# timing.sh  synthesis timing run of the logic, slow and fast corners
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
# The netlist is mapped at the slow library and timed at both. The fast library is the cold end
# at 1.95 V, above the 1.89 V that the supply reaches, as the stock sky130hd flow takes it.
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
paths=10

command -v sta >/dev/null || fail "sta is not on PATH"
for lib in "$slow_lib" "$fast_lib"; do
  [ -r "$lib" ] || fail "no liberty at $lib"
done

rm -f "$out"/sta_*.log "$out"/paths_*.rpt

export TIMING_OUT=$out TIMING_SDC=$sdc TIMING_PATHS=$paths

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
set corner $::env(TIMING_CORNER)

check_setup -verbose
report_checks -path_delay max -group_path_count $::env(TIMING_PATHS) -endpoint_path_count 1 \
  -fields {fanout cap slew} -digits 3 > $out/paths_$corner.rpt
report_checks -path_delay min -group_path_count $::env(TIMING_PATHS) -endpoint_path_count 1 \
  -fields {fanout cap slew} -digits 3 >> $out/paths_$corner.rpt

# rv's capture on CKR's fall, both checks, and the half cycle from that fall to the next rise
set rv_ports [get_ports {rv[*]}]
report_checks -from $rv_ports -path_delay min_max -format full_clock_expanded -digits 3 \
  > $out/paths_rv_$corner.rpt
report_checks -fall_from [get_clocks ckr] -path_delay max -format full_clock_expanded -digits 3 \
  >> $out/paths_rv_$corner.rpt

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
puts "result setup_slack_${corner}_ns = [format %.3f [worst_slack -max]]"
puts "result hold_slack_${corner}_ns = [format %.3f [worst_slack -min]]"
proc worst_of {args} {
  set path_end [lindex [find_timing_paths {*}$args -group_path_count 1 -sort_by_slack] 0]
  if {$path_end eq ""} { return "none" }
  return [format %.3f [sta::time_sta_ui [$path_end slack]]]
}
puts "result rv_setup_slack_${corner}_ns = [worst_of -from $rv_ports -path_delay max]"
puts "result rv_hold_slack_${corner}_ns = [worst_of -from $rv_ports -path_delay min]"
puts "result half_cycle_slack_${corner}_ns = [worst_of -fall_from [get_clocks ckr] -path_delay max]"
if {$corner ne "slow"} { exit }

set clock [lindex [all_clocks] 0]
set area 0.0
foreach cell [get_cells *] {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
}
puts "result period_ns = [regsub {\.$} [trim [get_property $clock period]] {.0}]"
puts "result cells = [llength [get_cells *]]"
puts "result flops = [llength [all_registers -cells]]"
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

# failing setup endpoints by register (bit index dropped), worst first
set groups {}
foreach path_end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1 \
                    -slack_max 0.0 -sort_by_slack] {
  set name [regsub -all {\[[0-9]+\]|_reg$} [point_name [$path_end pin]] {}]
  if {![dict exists $groups $name]} {
    dict set groups $name [list [sta::time_sta_ui [$path_end slack]] 0]
  }
  lassign [dict get $groups $name] worst count
  dict set groups $name [list $worst [incr count]]
}
dict for {name figures} $groups {
  lassign $figures worst count
  puts [format "result group %s: slack %.3f endpoints %d" $name $worst $count]
}
STA

for corner in slow fast; do
  lib_var=${corner}_lib
  log=$out/sta_$corner.log
  # OpenSTA does not apply a library's default wire load on its own, so it is set by name.
  wire_load=$(sed -n 's/^ *default_wire_load *: *"\([^"]*\)".*/\1/p' "${!lib_var}" | head -n 1)
  if ! TIMING_CORNER=$corner TIMING_LIBERTY=${!lib_var} TIMING_WIRE_LOAD=$wire_load \
       sta -no_init -no_splash -exit "$out/sta.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "sta failed at the $corner corner (log in $log)"
  fi
  if grep -E '^Error|not found|unclocked|combinational loop' "$log" >&2; then
    fail "sta reported the problems above (log in $log)"
  fi
done

# ---- figures ----
# setup_slack_ns and hold_slack_ns are the worse of the two corners.
figures=$(cat "$out/sta_slow.log" "$out/sta_fast.log" | sed -n 's/^result //p')
number='-?[0-9]+(\.[0-9]+)?'
for name in period_ns area_um2 {setup,hold,rv_setup,rv_hold,half_cycle}_slack_{slow,fast}_ns; do
  grep -Eq "^$name = $number\$" <<<"$figures" || fail "$name missing or not a number"
done
grep -Eq '^cells = [1-9][0-9]*$' <<<"$figures" || fail "cell count missing"
grep -Eq '^flops = [1-9][0-9]*$' <<<"$figures" || fail "flop count missing"
grep -Eq "^path 1: .* slack $number levels [0-9]+\$" <<<"$figures" || fail "no timed path"
for check in setup hold; do
  worst=$(sed -n "s/^${check}_slack_\(slow\|fast\)_ns = //p" <<<"$figures" | sort -g | head -n 1)
  awk -v s="$worst" 'BEGIN { exit !(s > -1000 && s < 1000) }' || fail "$check slack $worst is no real figure"
  figures=$(printf '%s\n%s_slack_ns = %s' "$figures" "$check" "$worst")
done

echo "note: unrouted netlist; nets carry only each library's default wire load"
echo "$figures"
