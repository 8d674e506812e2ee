# ============================================================================
# synth.tcl  Yosys synthesis of the logic onto sky130_fd_sc_hd
# ============================================================================

set liberty   $::env(SYNTH_LIBERTY)
set out       $::env(SYNTH_OUT)
set period_ps $::env(SYNTH_PERIOD_PS)

# Probe and lpflow cells are left out, as the stock sky130hd flow does, because ABC otherwise
# picks isolation cells as plain gates.
set dont_use {-dont_use *probe* -dont_use *lpflow*}

# ---- elaboration ----
# The cells are read as black boxes so that the checks know their pin directions. The hierarchy is
# kept until each block has been mapped on its own (see mapping).
yosys read_liberty -lib $liberty
yosys read_slang {*}[lsort [glob rtl/*.sv]] --top adpll_logic --keep-hierarchy
yosys hierarchy -check -top adpll_logic

# The RTL's clock gates become the kit's latch-based gate before anything else sees their latch,
# and their simulation model is then dropped as unused. read_slang names each instance's module
# apart (clock_gate$adpll_logic.u_cal.u_gate), so the cells are first given the one type.
yosys chtype -set clock_gate {t:clock_gate$*}
yosys techmap -map flow/clock_gate_map.v
yosys hierarchy -top adpll_logic

# ---- generic synthesis ----
# Carry chains become Kogge-Stone prefix trees, since a ripple carry alone sets the period here.
# The generic ABC pass is skipped: the mapping ABC below optimises the same logic, and the
# generic pass took four fifths of the run time.
yosys synth -top adpll_logic -noabc -extra-map +/choices/kogge-stone.v
yosys rename -wire -suffix _reg {t:$_*DFF*}

# ---- mapping ----
# ABC sizes and buffers against the platform's synthesis driver (buf_1) and load (5 fF).
set constr [open $out/abc.constr w]
puts $constr "set_driving_cell sky130_fd_sc_hd__buf_1"
puts $constr "set_load 0.005"
close $constr

# ABC's default script for -D runs dc2 and dretime, which rewrite the prefix trees for area into
# ripple carries of maj3 cells, so its script is given here without them. The structural choices
# of &dch stay, since &nf then picks the faster of the forms for each node.
set abc_script [join {
  strash {&get -n} {&fraig -x} {&put} scorr
  strash {&get -n} {&dch -f} {&nf {D}} {&put}
  buffer {upsize {D}} {dnsize {D}} {stime -p}
} {; }]

# ABC sees neither the flops' clock-to-output and setup times, the uncertainty, the derates nor the
# wire load, which take about 2 ns of the period at the slow library, so its target is the period
# less 2 ns. At the whole period it met its own target and gave the slack back as area.
set abc_target_ps [expr {$period_ps - 2000}]

# Each block is mapped by its own ABC run and the netlist flattened afterwards. &nf relaxes every
# path to the worst one's delay, so in one run for the whole logic a slow loop path slowed the
# calibration, the lock detector and the band search with it.
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt
yosys abc -liberty $liberty {*}$dont_use -D $abc_target_ps -constr $out/abc.constr -script "+$abc_script"
yosys flatten
yosys opt_clean
yosys setundef -zero
yosys splitnets
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# ---- checks and netlist ----
yosys check -assert -mapped
yosys tee -o $out/synth_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out/adpll_logic.v
