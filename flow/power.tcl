# ============================================================================
# power.tcl  OpenSTA power of the logic's netlist, typical corner
# ============================================================================

set out      $::env(POWER_OUT)
set period   $::env(POWER_PERIOD_NS)
set vdd      $::env(POWER_VDD)
set activity $::env(POWER_ACTIVITY)

read_liberty $::env(POWER_LIBERTY)
read_verilog $out/adpll_logic.v
link_design adpll_logic
create_clock -name ckr -period $period [get_ports ckr]
if {$::env(POWER_WIRE_LOAD) ne ""} {
  set_wire_load_model -name $::env(POWER_WIRE_LOAD)
}
set scene [sta::cmd_scene]

proc mw {watts} {
  return [format %.4f [expr {$watts * 1e3}]]
}

proc dict_add {name key value} {
  upvar $name sums
  if {[dict exists $sums $key]} {
    set value [expr {[dict get $sums $key] + $value}]
  }
  dict set sums $key $value
}

# ---- input activities ----
# Each line of the table: port bit, transitions a CKR cycle, duty, source.
set rates [dict create]
set table [open $activity r]
while {[gets $table line] >= 0} {
  if {[string match "#*" $line] || [string trim $line] eq ""} { continue }
  lassign $line name toggles duty source
  set port [get_ports -quiet $name]
  if {[llength $port] != 1} {
    error "activity table names $name, which is no port of the netlist"
  }
  dict set rates $name [list $toggles $duty $source]
}
close $table

# An input the table does not name takes OpenSTA's own default, and is listed.
foreach port [all_inputs -no_clocks] {
  set name [get_full_name $port]
  if {![dict exists $rates $name]} {
    puts "note: $name is not in the activity table: default activity 0.1, duty 0.5"
    dict set rates $name [list 0.1 0.5 default]
  }
}

proc apply_rates {rates scale} {
  dict for {name rate} $rates {
    lassign $rate toggles duty
    set_power_activity -input_ports [get_ports $name] -activity [expr {$toggles * $scale}] \
      -duty $duty -clock ckr
  }
}

# transitions a CKR cycle of each port that moves, its bits summed
proc port_sums {rates} {
  set sums [dict create]
  dict for {name rate} $rates {
    lassign $rate toggles duty source
    if {$source eq "static"} { continue }
    dict_add sums [regsub {\[\d+\]$} $name {}] $toggles
  }
  return $sums
}

# ---- flops by instance ----
# The flattened netlist keeps the hierarchy only in its flops' names (u_pd.therm_r[0]_reg), so
# the share by instance is that of the flops; the gates form one group.
proc group_of {cell} {
  set name [get_full_name $cell]
  set dot [string first . $name]
  return [expr {$dot < 0 ? "top" : [string range $name 0 [expr {$dot - 1}]]}]
}

proc flop_powers {scene} {
  set powers [dict create]
  foreach flop [all_registers -cells] {
    set group [group_of $flop]
    lassign [sta::instance_power $flop $scene] internal switching leakage total
    foreach key {count internal total} value [list 1 $internal $total] {
      dict_add powers $group,$key $value
    }
  }
  return $powers
}

# ---- power with the log's activity ----
apply_rates $rates 1.0
set design [sta::design_power $scene]
lassign [lrange $design 0 3] internal switching leakage total
set gates [lindex $design 11]
set flops_live [flop_powers $scene]

# ---- clock pins alone ----
# Every data input held at its duty with no transitions leaves the flops' internal power on CKR.
apply_rates $rates 0.0
set quiet [sta::design_power $scene]
set clock_pins [lindex $quiet 0]
set flops_quiet [flop_powers $scene]

# ---- nets driven by ports ----
# CKR and the inputs are driven from outside the netlist, so OpenSTA counts no switching power
# on their nets: it is taken here from each net's pin and wire load. CKR has no clock tree yet.
set port_nets 0.0
set clock_net 0.0
foreach port [all_inputs] {
  set name [get_full_name $port]
  # an input no cell reads has no net
  set net [get_nets -quiet $name]
  if {[llength $net] != 1} { continue }
  set cap [$net capacitance $scene max]
  if {$name eq "ckr"} {
    set transitions 2.0
  } else {
    set transitions [lindex [dict get $rates $name] 0]
  }
  set watts [expr {0.5 * $cap * $vdd * $vdd * $transitions / ($period * 1e-9)}]
  set port_nets [expr {$port_nets + $watts}]
  if {$name eq "ckr"} { set clock_net $watts }
}

# ---- clock gates ----
# An enable's level is OpenSTA's propagation like any other net's. In TRACK the calibration, its
# dividers and the threshold scan stand still, so each enable must read a duty of zero; a gate
# whose clock still moves is listed.
set clock_gates [get_cells -quiet -filter "ref_name =~ *__dlclkp_*" *]
set gated_flops 0
foreach gate $clock_gates {
  set gclk [get_pins -of_objects $gate -filter "direction == output"]
  set loads [get_pins -quiet -of_objects [get_nets -of_objects $gclk] -filter "direction == input"]
  incr gated_flops [llength $loads]
  lassign [get_property [get_pins -of_objects $gate -filter "direction == input && name == GATE"] activity] \
    density duty
  if {$duty > 0.0} {
    puts [format "note: clock gate %s enabled with duty %.3f in TRACK" [get_full_name $gate] $duty]
  }
}

# ---- figures ----
set area 0.0
foreach cell [get_cells *] {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
}
set logic [expr {$total + $port_nets}]
set data_internal [expr {$internal - $clock_pins}]

puts "result logic_power_mw = [mw $logic]"
puts "result logic_clock_pins_mw = [mw $clock_pins]"
puts "result logic_internal_mw = [mw $data_internal]"
puts "result logic_switching_mw = [mw $switching]"
puts "result logic_port_nets_mw = [mw $port_nets]"
puts "result logic_clock_net_mw = [mw $clock_net]"
puts "result logic_leakage_mw = [mw $leakage]"
puts "result logic_gates_mw = [mw $gates]"
puts "result logic_flops = [llength [all_registers -cells]]"
puts "result logic_clock_gates = [llength $clock_gates]"
puts "result logic_gated_flops = $gated_flops"
puts "result logic_cells = [llength [get_cells *]]"
puts "result logic_area_um2 = [format %.1f $area]"
puts "result logic_ckr_mhz = [format %.1f [expr {1e3 / $period}]]"
dict for {base sum} [port_sums $rates] {
  puts "result logic_toggles_$base = [format %.4f $sum]"
}
foreach key [lsort [dict keys $flops_live *,count]] {
  set group [lindex [split $key ,] 0]
  puts "result logic_flops_$group = [dict get $flops_live $group,count]"
  puts "result logic_flops_${group}_mw = [mw [dict get $flops_live $group,total]]"
  puts "result logic_flops_${group}_clock_pins_mw = [mw [dict get $flops_quiet $group,internal]]"
}
