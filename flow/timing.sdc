# ============================================================================
# timing.sdc  logic constraints for the synthesis timing run
# ============================================================================

# ---- clock ----
# CKR is FREF retimed on a DCO edge, so one cycle can be a whole T_V short of 10 ns. The slowest
# band reaches 0.568 GHz at ss_hot on the schematic, about 0.34 GHz extracted: T_V 2.9 ns.
set period 7.0

# CKR's fall is FREFD's fall retimed on the path that its rise took, and only the rise is kept
# clear of a first flop's aperture. Over every landing of FREF's fall at every corner, CKR's
# high time came up to 0.78 T_V short of FREF's 5 ns and its low time up to 0.91 T_V short
# (benches/retimer/ckr_high.sp): 2.7 and 2.3 ns at T_V 2.9 ns. The fall is placed at the
# shortest high time, and the paths from the fall to the rise are held to the shortest low time.
set ckr_high 2.7
set ckr_low  2.3
create_clock -name ckr -period $period -waveform [list 0 $ckr_high] [get_ports ckr]
set_max_delay -fall_from [get_clocks ckr] -rise_to [get_clocks ckr] $ckr_low

# ---- clock tree ----
# Until the flow builds a tree, CKR reaches every register 0.5 ns late, as the loop bench
# delivers it, and the uncertainty stands for the tree's skew and CKR's jitter. The clock gates
# are part of that tree: the registers behind them take the same latency, and each gate's enable
# is checked against the gate's own setup and hold at CKR's rise.
set tree_latency     0.5
set uncertainty_setup 0.2
set uncertainty_hold  0.05
set_clock_latency $tree_latency [get_clocks ckr]
set_clock_uncertainty -setup $uncertainty_setup [get_clocks ckr]
set_clock_uncertainty -hold  $uncertainty_hold  [get_clocks ckr]

# ---- derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- inputs ----
# Static inputs (fcw, where it is a port), the register port and ref_lost are asynchronous or
# held across a handshake, and timing them as if CKR launched them can only be stricter.
set_input_delay -clock ckr 1.0 [all_inputs -no_clocks]

# The counter moves rv from 0.109 ns (RV0 at ff_cold) to 1.009 ns (RV5 at ss_hot) after CKR
# rises (counter bench), and the logic takes rv on CKR's fall, so the hold check is against the
# fall before and the setup check against the next one. The counter's CKR does not pass the
# logic's clock tree, so the tree's latency must not be added to these delays.
set_input_delay -clock ckr -network_latency_included -min 0.109 [get_ports {rv[*]}]
set_input_delay -clock ckr -network_latency_included -max 1.009 [get_ports {rv[*]}]

# The TDC and the sampler latch therm, bin and binl at FREF', which CKR follows by only 1 to 2 T_V.
# They are timed against the shortest such window, one T_V of the top band at ss_hot (0.84 GHz
# extracted, 1.19 ns), not against the whole cycle.
set tdc_window 1.19
set_input_delay -clock ckr [expr {$period - $tdc_window}] [get_ports {therm[*] bin[*] binl[*]}]

# rst_n is asynchronous to CKR
set_false_path -from [get_ports rst_n]

# ---- outputs ----
# The DCO bank, the TDC window, ref_watch, the register port and the pins take the outputs well
# within the cycle.
set_output_delay -clock ckr 1.0 [all_outputs]

# SEL must settle before TDC_EN opens the phase mux, FCW - 3 DCO edges after CKR: 5.0 ns at
# FCW 6 (0.6 GHz), the shortest budget of the three output frequencies.
set sel_budget 5.0
set_output_delay -clock ckr [expr {$period - $sel_budget}] [get_ports {sel[*]}]
