# ============================================================================
# timing.sdc  logic constraints for the synthesis timing run
# ============================================================================

# ---- clock ----
# CKR is FREF retimed on a DCO edge, so one cycle can be a whole T_V short of 10 ns. The slowest
# band reaches 0.568 GHz at ss_hot on the schematic, about 0.34 GHz extracted: T_V 2.9 ns.
set period 7.0
create_clock -name ckr -period $period [get_ports ckr]

# ---- derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- inputs ----
# rv changes just after CKR's edge, on which the counter captures it. Static inputs (fcw, where
# it is a port), the register port and ref_lost are asynchronous or held across a handshake, and
# timing them as if CKR launched them can only be stricter.
set_input_delay -clock ckr 1.0 [all_inputs -no_clocks]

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
