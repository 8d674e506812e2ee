.. ----------------------------------------------------------------------------------------------
.. design_review.rst  review findings, fixes and the runs that cover them
.. ----------------------------------------------------------------------------------------------

=============================
tramway-clock: design review
=============================

1. Findings and their tests
===========================

Each finding of the design review (R1 to R20), each case of the second review of the plan, and
each finding of this project's own runs is one row: the failing case, its severity, the fix or
the reason for none, and the test or run that covers it with its latest result. A run is named by
its bench, corner and commit, and says whether it was on the schematic or the model (no block is
laid out yet, so nothing here comes from an extracted layout). "Not built yet" rows are listed
in ``signoff/pending``.

Severity: *high* breaks a binding row or the loop; *medium* costs margin on a row or the CI time;
*low* is a test or documentation gap.

1.1 Design review R1 to R10
---------------------------

The first review's findings, as the architecture now carries their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 44

   * - finding
     - failing case
     - severity
     - fix
     - test or run, latest result
   * - R1
     - The loop locks FREF onto a ring edge, so the sampler's flop is near-metastable every cycle.
     - high
     - c gets +1/12 UI (lock mid-sixth); a dummy mux on FREF.
     - rtl bench T2 (10\ :sup:`4` locked cycles, FCW 6, 7, 8 and the ss_hot TDC step), commit
       6af0e54: SEL constant, codes in window, \|φ_E\| ≤ 0.029 UI; listed miss "FREF ≥ 100 ps from
       every edge" at FCW 7, 8 (least 92, 76 ps). Behavioural loop, tt, commit 1cf3abd: 10\ :sup:`4`
       cycles held. Transistor lock run (tt): it does not lock, so R1 over locked cycles was not judged (row loop_lock_tt)
   * - R2
     - ε inconsistent where FREF crosses a sixth and at the P5→P0 wrap (1/6 and 1 UI errors).
     - high
     - ε from SEL and the code; the integer correction from BINL.
     - rtl bench T5 (±0.5 MHz slide, 1000 cycles), commit 6af0e54: worst 0.91 TDC steps (limit 2).
       Behavioural loop, commit 6af0e54: 0 bad of 1001 each way
   * - R3
     - No phase re-alignment on closing the loop: FINE rails and the integrator winds up.
     - high
     - R_R ← R_V + ε − c and the integrator preset on entering ACQUIRE; integrator clamped.
     - rtl bench T6 (16 entry phases over ±32 UI, FCW 6 and 8), commit bbe271b: all lock, 496–598
       cycles from the calibration's start. Behavioural loop: 16 of 16 lock. FREF stopped while
       locked: rtl bench T8 stops it 2 µs (R6 below), the DCO within 0.28% of its target after
   * - R4
     - Gain calibration misses the bandwidth window (N̂6 taken while sliding, K̂ about mid).
     - high
     - coarse K̂, N̂6 from a commanded slide, fine K̂ about the lock code.
     - gain_cal's bench (benches/gaincal, the real phase detector closed through the cycle model
       with K ∝ f²), commit bbe271b: residuals 0, ±¼, ±½ band step × slides 0.02–1.02 sixth a
       cycle × FCW 6, 8 × the tt, ss_hot and ff_cold TDC and DCO figures, 180 cases: N̂6 within
       2.0%, K̂ within 2.6%, bandwidth 1.45–1.55 MHz and peaking ≤ 1.62 dB from the z-domain loop
       with the calibrated gains and the true K and N6, ≤ 468 cycles; the 9 cases whose lock code
       lies within 8 of a rail and the inert and reversed FINE set ERR and keep the defaults:
       met (rows gain_cal_bench, gain_cal_bench_ran). Model bench, CI run of commit 1053ddf
       (loop model with the real RTL on the blocks measured at each corner): K̂ within 1.0% and
       N̂6 within 1.2% of the model's plant, bw_mhz 1.31-1.68 and peaking_db ≤ 1.88 over FCW 6, 7,
       8 at tt, ss_hot and ff_cold: met (rows loop_bandwidth, loop_peaking). CI run of commit cb06940, the bench on the model
       bench's TDC figures at the lock band: 0 of 182 failures, ≤ 452 cycles (at FCW 6, ff_cold the
       calibration has little margin: pending gaincal_margin)
   * - R5
     - The logic is timed at a period it does not get (CKR shrinks by up to one T_V).
     - high
     - time at 10 ns less the slowest band's T_V, pipelined.
     - make timing (flow/timing.sh: Yosys onto the slow sky130_fd_sc_hd library, OpenSTA, 5%
       derate, unsized) at 7.0 ns (R17's period), commit bbe271b: see R16. The rtl bench on the
       synthesised netlist: not built yet (pending: R5)
   * - R6
     - REF_LOST cannot be read, and the register port hangs without FREF.
     - medium
     - sticky REF_LOST pin from a DCO-rate watchdog; LOCK = LOCKED and not REF_LOST.
     - ref_watch bench (benches/refwatch, schematic), every corner, development runs of the block
       of commit 97451b1: REF_LOST 64.8–65.9 T_V after the last CKR (about 66–69 T_V after FREF)
       at 0.45 GHz, 0.8 GHz and the top code, no false set over 24 CKR cycles, sticky, cleared by
       CLR, 61–65 µA at 0.8 GHz (row refwatch_bench). rtl bench T8 (FCW 6 and 8), commit bbe271b:
       LOCK falls 70–100 ns after FREF stops, REF_LOST holds and the loop waits in HOLD with its
       codes until REF_LOST is cleared through STATUS, then relocks in 68–135 cycles with the DCO
       within 0.04–0.28% of its target (row review_r6): met. The datasheet's note that the port
       needs FREF: not written yet (pending: datasheet)
   * - R7
     - Quadrature judged at tt only while the ring's duty moves with corner.
     - high
     - mismatch at all three corners; replica VBP; the dcc (R13).
     - div2 bench, three corners, no mismatch: 0.8 ps per ps of CK/CKB skew; CKV duty 0.44–0.48
       (dco bench, commit 6af0e54). The quad bench and the dcc are not built yet
   * - R8
     - The whole transistor loop cannot run in its time budget.
     - high
     - TDC window, two decks side by side, a timed slice first; then R11, R12, R18.
     - loop bench, see R12 and R18. The numerical-floor run (ideal supply, open loop) is not built
       yet (pending: R8-floor)
   * - R9
     - The band bank cannot cover the corner spread at about 3:1.
     - high
     - bank sized from the measured r; fine range ≥ 1.5 × the largest band step.
     - dco bench (DCO loaded by the predictor, divider and output buffers), schematic, development runs
       on the blocks of commit e1803e3: ratio 2.91 / 3.26 / 2.60 at tt / ss_hot / ff_cold; fmin
       0.566 / 0.570 / 0.563 GHz, fmax 0.859 / 0.879 / 0.878 GHz, overlap 28.8 / 26.5 / 33.1 MHz:
       rows met on the schematic. Fine range ÷ largest band step 1.78 / 1.43 / 2.24 (target 1.5:
       missed at ss_hot). After extraction: not built yet
   * - R10
     - Quantisation treated as white noise; undithered fine step.
     - high
     - TDC step ≤ 25 ps at ss_hot; first-order ΣΔ DITHER; jitter from the time-domain model.
     - tdc bench, schematic, three corners, commit e1803e3: step 18.0 / 23.0 / 14.1 ps (≤ 25 ps at
       ss_hot: met), span 452 ps at ff_cold (≥ 420: met), DNL ≤ 0.19 LSB. ΣΔ DITHER in the logic
       (rtl bench). Model bench, CI run of commit 1053ddf, ss_hot, FCW 8: 7.48 ps, and 9.62 ps at
       the worst of the lock code's fractions 0..7/8 (≤ 11: met, row review_r10); the budget's
       TDC share 1.39 ps dithered, 6.85 ps by R10's undithered bound (printed beside it)

1.2 Review of the first transistor loop, R11 to R20
---------------------------------------------------

The second round, after the first loop was built.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 44

   * - finding
     - failing case
     - severity
     - fix
     - test or run, latest result
   * - R11
     - The plan ran the transistor loop from reset, which the specification gives to the model.
     - high
     - The loop bench starts the whole deck in TRACK from the corner's own preset (tuning of the
       loaded DCO at the corner, band and fine to a fraction of an LSB, integrator through the
       co-simulation wrapper, R_R aligned as the ACQUIRE preset does) with a phase error set by
       FREF's delay from a short phase run.
     - loop bench, CI run (.ci/run, clean clone) of commit 0790e87, schematic: every run starts in TRACK from its corner's preset, moved to the code that a fit of the 14-cycle TRACK run's DCO edges gives (P8: 92.2 → 101.0 tt, 141.0 → 156.3 ss_hot, 112.9 → 112.3 ff_cold); tt: the lock run starts at 0.104 UI (asked 0.1) and the step run at +0.023 UI (asked 0; tt figures read afterwards from the run folder, the bench having run out of time); ff_cold: the step run starts at +0.023 UI; ss_hot: the step run starts at +0.299 UI for 0 (the phase run's +0.167 UI residual does not carry over), so no figures
   * - R12
     - The deck cost 3 to 4 times its budget (2,200 MOS instances, 10.7–16.7 s a DCO cycle).
     - high
     - tdc_window, `m=` for parallel units, lighter flops (counter, retimer, predictor, TDC).
     - loop bench, CI run (.ci/run, clean clone) of commit 0790e87, schematic: 1,157 MOS instances (2,200 in the first loop); s a DCO cycle 7.1 at tt in the step run (read from its folder), 9.1 at ff_cold, and about 6.5 in the tt lock run, corners side by side; the tt bench did not finish in its 110 minutes (budget 4.5 s a cycle and 60 minutes at tt: missed; pending loop_cost). Device bypass is off (P5), and the deck with the co-simulated logic costs about 1.6 times the same deck with the logic's outputs held (development decks; the cause is not measured yet)
   * - R13
     - The divider turns CKV's duty error into quadrature error (75 ps at 800 MHz).
     - high
     - a duty-correcting stage with a continuous servo.
     - not built yet (dcc, quad bench; pending: ckv_duty, R13)
   * - R14
     - Little top-of-range margin against extraction.
     - high
     - draw the ring short, measure the extracted/schematic ratio, size the bank from it.
     - dco bench with real loads, commit e1803e3: top code 1.34 / 1.24 / 1.44 GHz at tt / ss_hot /
       ff_cold, short of 1.4 GHz at ss_hot (pending: dco_top). After extraction: not built yet (dco_layout)
   * - R15
     - The dco bench loaded each phase with 10 fF.
     - medium
     - the dco bench drives the predictor, the divider and the output buffers as the top does.
     - dco bench, commit e1803e3: the DCO drives the predictor, div2 and four output buffers into 100
       fF, a hand-written deck with a control-language loop over the codes: met
   * - R16
     - The logic's period was set from a guess.
     - high
     - time at 10 ns less the slowest band's T_V; pipeline.
     - THERM, BIN and BINL registered as they arrive, SEL formed from them by thermometer masks,
       the filter's products registered (one more cycle, gains refitted). make timing at 7.0 ns,
       commit bbe271b: setup slack −5.47 ns (−2.47 ns at 10 ns; SEL −1.31 ns against its 5 ns): not met, listed (pending:
       timing); the OpenROAD flow: not built yet
   * - R17
     - R14 and R16 used schematic speeds that extraction will lower.
     - high
     - schematic top ≥ 1.4 GHz at ss_hot; BAND_MIN floor on the search and override.
     - top code 1.23 GHz at ss_hot (dco bench, CI run of commit 886a92e), short of 1.4 GHz
       (pending: dco_top). BAND_MIN: a register (reset 0, band 0 reaching 0.559 GHz at ff_cold on
       the schematic) that floors the band search and BAND_OVR; rtl bench T15, commit bbe271b:
       met (row logic_band_min)
   * - R18
     - An 800-cycle transistor run at every corner does not fit CI and is too short to judge.
     - high
     - the specification's two runs at every corner (a step run on transistors, a settling run
       with fitted oscillator and dividers) and the whole lock run at tt.
     - loop bench, CI run (.ci/run, clean clone) of commit 0790e87, schematic: step runs at every corner and the tt lock run run in CI (tt out of time, see R12); the settling run's stand-ins are now event-free analog models: 4.37 s a cycle and fitted_lock_us 0.833 at tt (development run through a serial copy of the bench's path), still not run in CI beside the tt lock run (make loop-settle; pending loop_lock); the lock run at ss_hot and ff_cold is make loop-corners, not run; model agreement (the loop model started as each step run is, at the ring's
       measured phase, and given the same step), CI run of commit 3fec720: 30.95 / 17.04 / 17.27 %
       at tt / ss_hot / ff_cold against 20 (pending: model_agreement, tt)
   * - R19
     - The CKR-domain logic cannot open the TDC window.
     - high
     - the DCO-rate tdc_window block; the logic gives FCW − 3 and FORCE.
     - tdcwin bench, three corners, commit e1803e3: opens 0.84–1.86 T_V before FREFD at 0.8 GHz,
       ss_hot (0.86–1.78 tt, 0.88–1.79 ff_cold): short of 1 T_V at the early end (listed miss,
       pending tdcwin_lead; ~1.1 T_V before the pad's FREF); closes 0.90–1.08 T_V after CKR; FORCE
       holds it; counts right to the top code at every corner. Power: the lock run's power_mw (no locked end at tt: not measured)
   * - R20
     - A reference loss during a new band search resumes with a stale calibration.
     - high
     - CAL_VALID cleared on entry to BAND_SEARCH.
     - rtl bench T11, commit bbe271b: locked at FCW 8, FCW 6 written, FREF dropped in the band
       search's second step; after REF_LOST is cleared the loop goes to BAND_SEARCH, not ACQUIRE,
       and locks at FCW 6 with N̂6 within 0.4% and K̂ within 0.8% of the model's: met (row
       review_r20); the planted fault hold_exit_uncalibrated fails it

1.3 Second review of the plan
-----------------------------

The five cases of the second review, read against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 44

   * - case
     - failing case
     - severity
     - fix
     - test or run, latest result
   * - 1
     - Presetting R_R makes φ_E zero at whatever phase ACQUIRE is entered with.
     - high
     - R_R ← round(R_V + ε − c), so the loop settles mid-sixth.
     - rtl bench T3 (8 entry phases, FCW 6 and 8), row review_case1: met
   * - 2
     - Clearing REF_LOST enters ACQUIRE uncalibrated; a failed ACQUIRE has no exit.
     - high
     - ACQUIRE only while CAL_VALID; a 512-cycle limit on ACQUIRE.
     - rtl bench T10, commit bbe271b: a reference drop in the first band search returns to
       BAND_SEARCH; an ACQUIRE that cannot lock leaves for BAND_SEARCH after 512 cycles; both lock
       after: met (row review_case2); the planted fault hold_exit_uncalibrated fails it
   * - 3
     - ε and c_int(BINL) wrap at different instants near P0 (1 UI errors).
     - high
     - ε brought within half a UI of BINL's mid-bin before c_int is used.
     - rtl bench T4, row review_case3: met; planted fault eps_wrap_unagreed fails it
   * - 4
     - The sampler compares undelayed phases with the delayed FREF.
     - high
     - replicas of the mux path and TDC input before the sampler; CKVD/CKVBD for retimer and
       counter.
     - predictor bench, commit e1803e3: the sampler and a copy of the TDC input flip within 0–6 ps
       of each other at every corner (the frame holds); listed miss: BIN moves on up to ~55 ps early
       at the boundaries of sixths 3, 4 and 5 (3 of 12 boundaries at ±13 ps, pending
       pred_bin_edges); the first bench's "0 BIN errors" had measured nothing (doc/failures.md)
   * - 5
     - The model-agreement figure can pass with the model's bandwidth off by two.
     - medium
     - settled value removed, norm over the settling time, 20% kept.
     - loop bench, CI run of commit 1053ddf: the model at twice the bandwidth (α x2, ρ x4)
       against the model itself reads 105.1 / 80.2 / 88.6 % at tt / ss_hot / ff_cold in
       model_agreement's form (≥ 20: row review_case5, met);
       model_agreement itself: see R18

1.4 Findings of this project's runs
-----------------------------------

Found while building the loop's runs in this issue.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 44

   * - finding
     - failing case
     - severity
     - fix
     - test or run, latest result
   * - P1
     - R_R's alignment leaves the phase error anywhere in ±½ UI, so a preset run cannot start at
       the phase error it asks for.
     - medium
     - a phase run of the same deck reads the residual, and FREF is delayed to turn it into the
       requested error; every run checks its first phase error within 0.06 UI.
     - loop bench, CI run (.ci/run, clean clone) of commit 0790e87, schematic: tt lock 0.104 UI for 0.1, tt step +0.023 UI for 0, ff_cold step +0.023 UI for 0, ss_hot step +0.299 UI for 0 (outside 0.06: no figures; its phase run read +0.167 UI). The residual moves with FREF's delay where the loop decks are pulled (P5)
   * - P2
     - A sign check on the logic's own φ_E against FINE only tests the filter.
     - medium
     - the step run checks the sign against the stimulus: a later FREF must read negative and
       must lower FINE + DITHER below the preset code.
     - loop bench, CI run (.ci/run, clean clone) of commit 0790e87, schematic: tt step run (read from its folder with the bench's checks), 15 cycles checked for sign and 35 counted, 0 wrong; ff_cold 10 cycles checked for sign and 35 counted, 0 wrong; ss_hot not judged (no step-run figures)
   * - P3
     - The ring's start kicks the bias, and the frequency then drifts by up to 4% over ~100 ns,
       so a preset taken from short runs misses by a few percent.
     - high
     - the bias starts at its running mean (.ic on its nodes, VBN and VBP held through the ring's
       start); FREF starts at 40 ns; the short tuning runs are scaled to the settled ring.
     - tuning deck, 120 ns runs at tt and ff_cold (doc/failures.md): held start −0.16% (tt), −0.33% (ff_cold) against the settled ring, from 4% unheld
   * - P4
     - The DCO in the whole deck runs up to ~1% away from the tuning deck at the same code.
     - high
     - device bypass off in every deck of the loop bench (P5); the preset moves to the code at
       which a 14-cycle run in TRACK runs at FCW f_R (P8).
     - loop bench, CI run (.ci/run, clean clone) of commit 0790e87, schematic: −0.33% (tt), −0.69%
       (ss_hot) and +0.02% (ff_cold) at the tuning's code; the tt lock run then starts at 0.104 UI
       (asked 0.1), but the deck's 800 MHz code moves by 6-8 codes in the first 0.3 µs after the
       loop closes (open, pending loop_lock_tt)
   * - P5
     - At tt the whole deck's phase error runs away after the loop closes, as if the DCO kept
       speeding up by ~1.5%; at ss_hot the TDC reads a miss in every cycle with SEL = BIN = 1.
     - high
     - tt: the cause was ngspice's device bypass (`.options bypass=1`), which let the bias nodes
       creep with the time-step pattern (a fixed code ran 799 to 832 MHz for steps of 25 to 2.5 ps
       and kept rising; 792–793 MHz and flat with bypass off); bypass is off. The tt run then holds
       to 0.23 µs and wanders, because the ring is pulled by the reference-rate supply disturbance
       (±1.2 MHz with the phase where it lands, ~2 MHz between SEL 0 and 5): damped supply
       resonance, filtered ring supply and equal mux loads were the plan; the held decks' pull
       came from the top's decap, 1/20 of its value (P6, fixed), but the loop decks are still
       pulled (open). ss_hot: the complement phase P1 was high 74% of the period and its low
       pulse did not pass the SEL mux; the phase buffers are redrawn (48.2-51.3% duty).
     - tt: loop bench lock run, CI run of commit 0790e87: no LOCK, phase error −0.06 to −0.12 UI
       from 0.3 to 0.87 µs with FINE 104 → 94, bench out of time; development decks with the logic's outputs
       held and the decap right: 805.1-805.6 MHz over 600 ns at one code, bias flat. ss_hot: the
       development frequency run and the CI run of commit 0790e87 read TDC codes 0-13, no miss
       with SEL odd. ss_hot: the phase run's deck rerun with the mux nodes
       saved (development run): P1 high 916–932 ps of 1250, low pulse down to 0.23 V only, m01 and
       msel stuck high once SEL = 1; the same with bypass off
   * - P6
     - The top's on-chip decap was 1/20 of its value: the kit's MIM takes its multiplier as `m=`,
       and `mult=` scales only its mismatch term, so VDD had 1.8 pF behind the package's 1 nH.
     - high
     - decaps by `m=`: ~200 pF on VDD (resonance near 250 MHz with the package, Q ~3), ~100 pF on
       VDDO.
     - held-logic decks of the tt deck, 300 ns (development runs): DCO spread 2.4 MHz with 1.8 pF,
       0.4-0.6 MHz with 36 or 250 pF, and SEL 0 and 5 alike; ideal supplies 0.3 MHz
   * - P7
     - A sampler decision that resolves late (FREF within picoseconds of a sixth boundary) moved
       the retimer's select after one path's output had risen, and CKR rose twice; the logic
       counted an extra reference cycle (tt step run: phase error +7 UI, FINE at its rail).
     - high
     - the retimer's bin latches close at CKR's rise; at the boundaries where the select changes
       both paths are safe. The sense stage's slow resolution is open (pending: sampler_meta).
     - retimer bench after the change (development runs): 0 errors at tt and ss_hot, FREF slid
       and jumped, 0.45 and 0.8 GHz and the top code. tt step run of the CI run of commit
       0790e87 (read from its folder): 35 cycles counted, none wrong; FREF landed on no boundary
       there, so the closed latches were not exercised.
   * - P8
     - The frequency run's estimate from the logic's phase errors used the tuning's LSB on codes
       the loop moved by 25, and it carried the TDC's own errors (182.9 against 180.7-181.6 from
       the DCO's edges in the same tt run).
     - medium
     - the preset is the code at which a least-squares fit of every DCO edge of the frequency run,
       against time and the code in force, gives FCW f_R (loop.deck_code).
     - the tt frequency run of the CI run of commit ba8e245, refitted: 181.6 (rms 0.016 cycles)
       against the old 182.9. CI run of commit 0790e87: the tt lock run starts 0.004 UI from the
       0.1 asked, but the code drifts after the loop closes (P5).
   * - P9
     - THERM was decoded straight into the SEL register, but it settles only 1-2 T_V before CKR
       (−7.4 ns in the synthesis timing run, at any period).
     - high
     - THERM, BIN and BINL registered as they arrive; SEL from those registers by thermometer
       masks and a table of the next SEL, the thresholds rescanned when inv_n6 moves.
     - make timing, commit bbe271b: the input paths pass; SEL −1.31 ns against its 5 ns budget
       (pending: timing); rtl bench, commit bbe271b: an assertion checks the thresholds against
       the formula on every edge, 0 failures
   * - P10
     - The filter's product, the integrator's add and the clamp took 15.6 ns in one cycle.
     - medium
     - products registered (the proportional path one cycle longer); α_n 0.0595 → 0.0548,
       ρ_n = α_n²/4.
     - gain_cal bench, commit bbe271b: 1.45–1.55 MHz, ≤ 1.62 dB with the new latency; loop bench,
       tt, development run of commit bbe271b: every count and sign right (the sign check looks two
       rows on)
   * - P11
     - ref_watch's dynamic count stages lose their state at ff, 125 C, 1.71 V: REF_LOST 40.4 /
       52.0 T_V after the last CKR at 0.45 / 0.8 GHz against 64–72.
     - medium
     - static stages for bits 3–6 (attempted, not in the block).
     - refwatch bench, CORNERS=ff_hot, development runs: committed block misses; the best static
       version (126 MOS) meets ff_hot, tt and ff_cold but leaves one start-up clear incomplete at
       ss_hot and ss_cold (pending: refwatch_ff_hot). The counter's like stages fail at ff, 125 °C
       (pending: counter_ff_hot)
   * - P12
     - With ref_watch in the top the loop deck's operating point failed at ss_hot and ff_cold
       (first CI run with it, commit 82f6af7, stopped).
     - high
     - ref_watch's count and latch started cleared by .ic.
     - a copy of that ss_hot deck reached its operating point in 4 s; CI run of commit 089a31c:
       see the loop rows
   * - P13
     - The bias's noise set the DCO's phase noise: -80.0 / -88.8 dBc/Hz at 1 MHz at tt / ss_hot,
       45.9 ps of jitter at tt in the loop model (the ring's own devices -94.5).
     - high
     - RC filters of ~10 kHz (VBN) and ~35 kHz (VBP) between the output diodes and the tails, with
       a fast start of ~0.33 µs (commit 222ddc2).
     - model bench, CI run of commit 1053ddf: -94.9 / -95.7 / -92.0 dBc/Hz at tt / ss_hot /
       ff_cold, the bias's share 27.8-29.6 dB lower (development runs); jitter 7.48 ps at ss_hot
       (met). Planted fault bias_bypass_stuck (the VBN filter's bypass left closed) reads 22.6 ps at
       ss_hot (development run) and must fail the jitter row. Open: the bias bench's second-point
       run at ss_hot, a 1.1-1.4 mV start-up residual at 16 µs (pending: bias_filter)
   * - P14
     - The loop model's transfer read 0.96-1.47 MHz at ff_cold, FCW 8, for one plant, with the noise
       off: tones under a TDC step read the quantiser's local gain.
     - medium
     - the ring's and FREF's noise on while the tones run (they dither the TDC), 6 ps tones.
     - model bench, CI run of commit 1053ddf: 1.31-1.68 MHz at every corner and FCW; the budget's
       z-domain transfer 1.42-1.46 MHz beside it
   * - P15
     - The model's TDC offset was first given against the SEL edge at the DCO, through the mux,
       while its sampler reads the ring's own phase: a 50 ps limit cycle with the noise off.
     - high
     - the offset in the sampler's frame (the sampler's clock is matched to CKVP by its replica).
     - model bench: jitter with the noise off 0.9-1.7 ps at every corner (development and CI runs)
   * - P16
     - R10's in-band limit-cycle rule gave the budget four times the model's TDC share and 28.9%
       disagreement at ss_hot.
     - medium
     - the budget's TDC term dithered (white to f_R/2); R10's bound printed beside it.
     - model bench, CI run of commit 1053ddf: budget against the time-domain jitter 5.0 / 16.3 /
       3.1% at tt / ss_hot / ff_cold (≤ 25: row model_budget_agree met)
   * - P17
     - The model bench costs more than its 10 minutes a corner in CPU: ff_cold's noise deck needs
       gmin stepping at each of its 72 operating points (193 s CPU against 6-11 s at the other
       corners).
     - low
     - not yet mended (pending: model_cost).
     - CI run of commit 1053ddf: the measurements took 2.4-3.3 minutes a call, 8.2 at ff_cold,
       FCW 8; the corner's three calls run side by side

1.5 Review of the six lock attempts, R21 to R32
-----------------------------------------------

The third round, after six recorded lock attempts of the 800-cycle run. Each row names the run that
gives its latest result; "CI run" is the run of .ci/run on a clean clone of commit 2002626 (exit 0,
SIGNOFF OPEN, 39 minutes on 8 cores, 159 core-minutes; the loop figures are those of the run of
commit 089a31c, whose logic differs only in the band search's restart). The results of R11, R12, R18 and P1-P8 above are those of
the earlier run forms (frequency, phase, step and 800-cycle lock runs), which the one-run form of
R21 replaces; the supply pull of P5 is R22's, and P8's fit of the DCO's edges is now release.py's.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 44

   * - finding
     - failing case
     - severity
     - fix
     - test or run, latest result
   * - R21
     - The run forms did not fit CI (95-111 of 120 minutes), and LOCK cannot rise inside them.
     - high
     - one whole-deck run a corner: tuning in its own process, a few cycles in lock, a 0.15 UI
       step across a sixth boundary, lock judged as φ_E inside 1/16 UI to the end (≥ 12 cycles).
     - loop bench at every corner, CI run: every corner starts in lock (within 0.035 UI), 0 of 28
       cycles wrong at each, but the phase error holds 1/16 UI for the last 5 / 0 / 8 cycles at tt /
       ss_hot / ff_cold, not 12 (pending: loop_lock_tt, loop_lock; attempts A1-A4 in
       doc/failures.md and signoff/pending)
   * - R22
     - The ring is pulled by the reference's events (up to ~7.5 MHz per UI).
     - high
     - the DCO and bias on their own supply pins (VDDA, VSSA) with their own decap; the DCO timed
       on a ring node, since CKVD's delay jumps with SEL.
     - make pull, every corner (development run, blocks of commit 222ddc2, the filtered bias):
       0.30 / 0.49 / 0.48 MHz per UI at tt / ss_hot / ff_cold: met (0.18 / 0.59 / 0.40 on the
       blocks of commit d8f3683, 0.22 / 0.64 / 0.62 on those of acd2ad6). Agreement of the model
       with the transistors: R18 / case 5
   * - R23
     - The fine array is not monotonic (DNL 0.94-2.05 LSB).
     - high
     - bits from like pairs of one length were built and reverted: they met the dco bench's
       2^k carries (0.40 / 0.51 / 0.52 LSB) but lost 1.6-1.9 MHz at 79→80 and 95→96.
     - dco bench, CI run: DNL 1.19 / 2.17 / 2.35 LSB at tt / ss_hot / ff_cold over the wider carry
       sweep, fmin, fmax and overlap met (pending: fine_dnl)
   * - R24
     - The sampler can hang at a sixth boundary and BIN reach the logic late.
     - high
     - keepers in the sense stage; a BIN or BINL not decided by CKR is a missed prediction.
     - pred_boundary bench (development runs): worst FREFD-to-BIN 0.62 / 1.11 / 0.48 ns at tt /
       ss_hot / ff_cold, against 0.375 ns (not met); retimer bench, 96 boundary cases a corner
       with BIN up to FREFD + 1 ns: 0 errors; rtl bench T7 (BIN undecided within 20 ps of every
       boundary): 78 edges taken as missed predictions, every other test held
   * - R25
     - The preset came from a deck that is not the loop (0.2-0.7% away).
     - high
     - the whole deck tunes itself while paused before its release edge (release.py).
     - loop bench, CI run of commit 1053ddf (the bias's filter): drift before the step +0.0026 /
       +0.0005 / +0.0006 UI a cycle at tt / ss_hot / ff_cold (row loop_drift: not met at tt;
       +0.0021 / +0.0076 / +0.0014 before the filter)
   * - R26
     - The run's length was set from gains that the bandwidth row rules out.
     - medium
     - the gains come from the corner's measured K_DCO (a 16-code span of the tuning) and N̂6;
       the step is 0.15 UI, crossing a sixth boundary.
     - loop bench, CI run of commit 1053ddf: the gains that gain_cal sets (α_n 0.0548, ρ_n 0.00075
       with the filter's extra cycle) for each corner's measured LSB, logic_alpha 753 / 759 / 718
       and logic_rho 165 / 166 / 157. The replay (development run: the loop model's step mode on
       the plant and start of each corner's run in the CI run of 112a977, 27 cycles after the
       0.15 UI step): enters 1/16 UI 25 / 18 / 19 cycles after the step at tt / ss_hot / ff_cold and
       holds 2 / 9 / 8; with the preset 0.3 MHz fast 27 / 27 / 27 (holds none), 0.3 MHz slow 16 /
       13 / 13, gain +20% 20 / 16 / 16, gain -20% 27 / 23 / 23. So the run's 27 cycles after the
       step are too few to hold 12 at the calibrated gains even in the model. Issue 23: with the
       ring flat the held-code cycles are cut (release at CKR 10, a 0.13 UI step at FREF edge 14,
       phase errors read to edge 40), and the logic now runs the calibrated gains (P18). Loop
       bench, development runs of commit 9a2e021: the phase error re-enters 1/16 UI 16 / 12 / 12
       cycles after the step and holds 11 / 14 / 15 cycles at tt / ss_hot / ff_cold (loop_lock met
       at ss_hot and ff_cold; tt one cycle short). CI run of commit cb06940, the TDC of P22:
       holds 12 / 15 / 16 cycles, loop_lock and loop_lock_tt met
   * - R27
     - A preset 0.5 MHz off was accepted.
     - high
     - the drift on the waveform over the cycles in lock, ≤ 0.002 UI a cycle; a copy with the
       preset 0.5 MHz off must be rejected.
     - CI run: the tt copy with its preset 0.5 MHz off drifts +0.0076 UI a cycle and is rejected
       (row loop_preset_check: met); the run's own drift as R25
   * - R28
     - The one-run form broke the budget at the measured cost (7.1-9.1 s a cycle).
     - high
     - `.options xtrtol=7`: ngspice set trtol to 1 for the event-driven bridges, 2.4 times the
       time points; 356 whole-deck cycles a corner, tuning included.
     - loop bench, CI run of commit 1053ddf: 2.8 / 2.1 / 4.0 s a DCO cycle and 16.8 / 12.6 / 23.7
       minutes of whole-deck analysis at tt / ss_hot / ff_cold beside the other corners and the
       block benches and the model bench (1,304 MOS); 356 DCO cycles a corner (row
       loop_cycles_total: met); CI 40 minutes on 8 cores, 170 core-minutes
   * - R29
     - The pull limit came from an α that the bandwidth row rules out.
     - high
     - pull ≤ 0.6 MHz per UI at every corner.
     - as R22: 0.30 / 0.49 / 0.48 MHz per UI, each curve committed as model/pull_<corner>.json
       and read by the model's DCO as a frequency term in the ring's phase at FREF; the model's
       bw_mhz and peaking_db with it, CI run of commit 1053ddf: 1.31-1.68 MHz, ≤ 1.88 dB (met);
       the budget's worst slope moves the proportional gain by 2-10%
   * - R30
     - 2^k copies of the LSB pair would halve the top code.
     - high
     - like pairs, larger ones for bits 3-7, ≤ ~35 fF.
     - the like-pair array loaded the nodes with ~61 fF and cost 22% of the top code (reverted,
       R23); the restored array tops out at 1.33 / 1.23 / 1.43 GHz (dco bench, CI run)
   * - R31
     - The ring follows the TDC window's state, and the deck is not settled when the run starts.
     - high
     - the DCO's own supply pins; every bias node started from a 300 ns tuning run.
     - held-code decks, tt (development runs): ≤ 0.1 MHz across the window's change with the DCO's
       own pins, against 0.8 MHz on the shared supply. CI run of commit 1053ddf: loop_window_shift
       +0.39 / +0.82 / +0.17 MHz and loop_first_cycles +0.17 / +0.34 / +0.004 MHz at tt / ss_hot /
       ff_cold: the first cycles still settle, a node not yet found, and not VBN or VBP, which are
       now behind 16 µs and 4.6 µs filters. The node was the band bank's off plates (R33). On the
       new unit (development runs of commit 9a2e021, forced window FREF 1-3 against TRACK's 4-8):
       loop_window_shift −0.141 / +0.058 / +0.113 MHz and loop_first_cycles −0.031 / −0.064 /
       +0.162 MHz (pending at tt and ff_cold), drift before the step +0.0006 / −0.0016 / −0.0002 UI
       a cycle (loop_drift: met)
   * - R32
     - The bias has a second operating point (VBN 0.707 V, ring at 380 MHz).
     - high
     - a start-up that compares the reference current with its own poly resistor.
     - bias bench, four corners (ss, −40 °C, 1.71 V included), 1 V/µs and 1 V/ns ramps with the DCO
       as load, development run of commit d8f3683: one operating point, settled ≤ 184 ns, the
       second point left in 72-105 ns; at ss_hot the start-up does not flag it (pending:
       bias_ss_hot). With the RC filters (commit 222ddc2, development runs at tt, ss_hot, ff_cold
       and ss, −40 °C): one operating point, within 0.01 mV of the unfiltered one, settled to 1%
       in 0.090-0.184 µs from EN, both ramps reach it; the second-point run recovers at tt,
       ff_cold and ss_cold, but at ss_hot the forced outputs come back only at RC, 16 µs (pending:
       bias_filter)

1.6 Review of the band bank and the temperature range, R33 to R39
-------------------------------------------------------------------

The fourth round, after the held-code creep was traced to the band bank. Each row names the run
that gives its latest result; every figure is from the schematic. "CI run" is `.ci/run` on a clean
clone of the commit named in the README's results; "development run" is `signoff sim` of the one
bench at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 44

   * - finding
     - failing case
     - severity
     - fix
     - test or run, latest result
   * - R33
     - An off band unit's plate follows its node, is clamped below ground and bleeds off, so the
       ring creeps at a held code and a band remembers the band before it.
     - high
     - the switch in series with the ring node and the MIM (1.1 µm) to VSS (xschem/dco_band_unit.sch).
     - dco bench rows dco_creep and dco_band_memory (450 ns at a held code from node B high and low;
       the band reached from above and below, read 40 ns after), development runs of commit
       27e4bdb at tt / ss_hot / ff_cold / ss, −40 °C / ff, 125 °C: creep +0.039 / +0.022 /
       −0.036 / +0.064 / −0.012 MHz (met; the old unit +1.36 MHz at tt); band memory −0.124 /
       −0.034 / −0.144 / −0.236 / −0.167 MHz (0.735 MHz on the old unit at tt). The memory left
       was the bias's: a band change kicks VBP through the P tails' gate-drain capacitance and its
       filter holds the kick (held-code deck at tt, band 20 from 21 and from 19: VBP +0.07 /
       −0.03 mV, −0.065 / +0.083 MHz). A pull-down on the off unit's inner node changed nothing
       and was taken out. With the new bias and VBP's capacitor at 14.4 pF (the
       CI run of commit 5e8b5ab at tt / ss_hot / ff_cold / ss, −40 °C / ff, 125 °C): creep −0.012 /
       +0.010 / +0.057 / +0.027 / +0.010 MHz, band memory −0.068 / −0.015 / −0.068 / +0.065 /
       −0.166 MHz, met at the three corners; the fast-and-hot crossing is over 0.1 (pending:
       band_memory_hot). On the fine array of one varactor length (CI run of commit c24ee8c): creep
       −0.053 / +0.032 / +0.038 MHz, band memory −0.047 / −0.086 / −0.173 MHz at tt / ss_hot /
       ff_cold, ff_cold's 800 MHz band now 12 (pending: dco_band_memory). In the loop deck an off
       unit's inner node moves ≤ 1.6 mV over the run (plate_move_mv).
   * - R34
     - The logic registers RV on the CKR edge at which the counter moves it.
     - high
     - RV taken on CKR's falling edge (rtl/phase_detector.sv); the co-simulation's CKR reaches
       the logic 0.5 ns late; flow/timing.sdc takes rv's input delays from the counter bench.
     - loop bench at tt with CKR 0.3 and 0.8 ns late, development runs of commit 0b4d611:
       loop_cycles 0 (28 counted, 10 signs checked) at both; the old capture at 0.8 ns got 22 of
       28 counts wrong. make timing: rv setup +1.33 ns, hold +4.27 ns; the half cycle from the
       falling-edge register reads −5.22 ns at the slow library (pending: timing)
   * - R35
     - The logic's clock power is not in the power row.
     - high
     - the power row takes the logic's share from OpenSTA's report_power on the synthesised
       netlist with the run's toggle rates (make power); the kit's dlclkp gates the clocks of
       what idles in TRACK by write and update enables (rtl/clock_gate.sv).
     - make power at tt (the loop run's TRACK toggle rates), development runs: the logic 3.85 mW
       against 11.83 before the gates, 1,324 of 1,815 flops behind 6 gates (commit d5f2ff5, attempt
       G1); with the register block, the band search, band_step, the sequencer's counters, the
       filter's gain copies and the lock detector gated too, 2.79 mW, 1,908 of 2,181 flops behind
       14 gates (commit 29486b1, attempt G2); with the transistors' 5.95 mW of run B1 about 8.7 mW
       against 9, a sum of two runs: no loop run has printed the row on it (pending: power)
   * - R36
     - A held band survives ~12 °C of drift.
     - high
     - a threshold-referenced bias whose current falls as the ring at a fixed current speeds up
       (blocks/bias.spice); in TRACK, rtl/band_step.sv measures each band step and the slide per
       code by one-cycle probes where they are used, steps BAND and FINE on one CKR edge and sets
       alpha and rho from the measured slide.
     - dco bench row dco_temp_drift (the 800 MHz band at FINE 128 at −40, 27 and 125 °C), CI run
       of commit 5e8b5ab: 0.74 / 2.47 / 8.27 % at tt / ss_hot / ff_cold (bands 20 / 24 / 11),
       against 2.5 (not met at ff_cold). The held-code decks of band 20 read ±1.0 / 1.8 / 1.3 % at
       tt / ss / ff, but the coefficient follows the band: a heavily loaded ring follows its
       current more closely (about I^0.63 in band 4 against I^0.40 in band 28), so low bands slow
       when hot even with ideal band units, and the corners' 800 MHz bands sit ~11 % apart end to
       end. Three attempts recorded, none adopted (a bias flat on band 20; a transmission-gate band
       unit, 9.26 % at ff_cold; a bias coefficient by band code, which no band-only coefficient
       fits at every corner and which creeps 8-9 MHz behind the bias's filters after a band
       change): pending dco_temp_drift, doc/failures.md. Model bench, FCW 8, rows model_ramp_locked,
       model_ramp_phase, model_ramp_bw_lo and model_ramp_bw_hi (the DCO moved by the held-code
       drift decks, a ramp to each end of the range at 165 °C a ms with VDDA to 1.71 or 1.89 V),
       ``signoff sim`` of the model bench, commit fc0968c, tt / ss_hot / ff_cold: LOCKED held,
       |phi_E| max 0.104 / 0.141 / 0.158 UI, bandwidth 1.442 / 1.394 / 1.637 MHz cold and
       1.586 / 1.309 / 1.556 MHz hot: met (ss_hot's hot end read 1.191-1.309 MHz over seeds
       1-3, doc/failures.md). On the fine array of one varactor length (CI run of commit c24ee8c) ss_hot
       and ff_cold still hold LOCKED (0.105 / 0.191 UI, 1.497 / 1.510 MHz cold, 1.444 / 1.206 MHz
       hot), but tt's cold ramp lost it at −39.95 °C with FINE at 7 after two band steps, the third
       still being measured (pending: model_ramp_locked, model_ramp_phase, model_ramp_bw_lo). The
       model bench's band step cases (printed figures, commit
       f7c9c7f's testbench, tt / ss_hot / ff_cold plants): 0.078 / 0.100 / 0.057 UI for a step
       of the right size, 0.19 / 0.23 / 0.20 UI at +1 MHz and 0.16 / 0.18 / 0.15 UI at -1 MHz,
       LOSS at +-2 MHz and for BAND a cycle apart from FINE in most cases. rtl bench T18, commit
       4110652 (row logic_band_step): one step, FINE down 90 codes on the band's edge, LOCKED
       held, 0.087 UI
   * - R37
     - An FCW written in HOLD keeps the old calibration.
     - medium
     - an accepted FCW change clears CAL_VALID in every state; HOLD stays until REF_LOST is
       cleared, then BAND_SEARCH.
     - rtl bench T16 (FCW 8 to 6 and 6 to 8, the write in HOLD once FREF is back, then the
       clear), ``signoff sim`` of the rtl bench at tt, commit ff23db0: CAL_VALID reads 0 after the
       write, BAND_SEARCH and CAL follow the clear, lock 642 / 708 cycles after it with N̂6 and
       K̂_DCO of the new FCW (rows review_r37, review_r37_ran: 0 of 6): met. The RTL of commit
       895048f in the same bench (development run) fails 4 of the 6 (ACQUIRE on the old
       calibration, out after 512 cycles, lock 1220 / 1137 cycles after the clear)
   * - R38
     - REF_LOST enters the state register without a synchroniser.
     - medium
     - two flops before the sequencer, STATUS and the filter's hold; the filter holds from the
       second flop, one cycle ahead of HOLD; the raw signal gates LOCK alone.
     - rtl bench T17 (FREF gaps of 63, 64 and 65 T_V at FCW 8 and 6, and at FCW 6 a 64 T_V gap
       with the watchdog's latest set, 72 T_V), ``signoff sim`` of the rtl bench at tt, commit
       ff23db0: no REF_LOST-driven register input moves within a CKR edge's capture window
       (0.3 ns before to 2.5 ns after), every state step legal, HOLD three CKR edges after the
       returning one (four after the late set) with the integrator within 0.012 LSB and LOCK
       low, lock 69 cycles after the clear; the 63 T_V gap sets no REF_LOST and LOSS brings a
       new lock in 610 / 687 cycles (rows review_r38, review_r38_ran: 0 of 21): met. In the same bench (development
       runs) the RTL of commit 895048f fails 4 (REF_LOST into the state register 0.25-2.0 ns
       after the returning edge), and the filter held from HOLD alone fails the late set (its
       integrator moves 1.20 LSB)
   * - R39
     - The range's extremes are at the crossings, because the ring runs faster hot.
     - high
     - the locked crossing rows; the new bias holds band 20 within ±2% over temperature, so the
       range's extremes are ss_hot's top and ff_cold's bottom again.
     - dco bench at ss, −40 °C and ff, 125 °C (every meas checked, the sweep's bounds adapt),
       CI run of commit 5e8b5ab: dco_fmax_cold 0.848 GHz, dco_overlap_cold 26.2 MHz,
       dco_fmin_hot 0.519 GHz (0.750 before the new bias), dco_overlap_hot 72.6 MHz, all met. The
       top code at the slowest point is 1.04 GHz (ss, −40 °C) against the 1.4 GHz that extraction
       would need (pending: dco_top); the drawn DCO's dco_top_cold waits for the layout
   * - P18
     - The loop bench compiled the logic with ``-P logic_cosim.u_logic.NAME``, which Icarus ignores,
       so every transistor run ran the RTL's default gains (ALPHA 1318, RHO 497) and tt's TDC
       figures while the model ran the calibrated ones.
     - high
     - the wrapper takes the parameters and passes them down; the monitor reports them and the
       bench stops on a mismatch (tests/loop_measure.py).
     - loop bench, every corner: the logic reports the asked INV_N6, TDC_OFS, ALPHA and RHO
   * - P19
     - On the bias that holds the ring flat over temperature, the fine array's pair units (bits 0
       to 2 and DITHER) weigh 1.31 / 1.43 / 1.08 mean LSBs at ss_hot, FCW 6 / 7 / 8, so the
       sigma-delta fraction steps back at each integer wrap and the loop's small-signal gain falls
       there: bandwidth 1.209 / 1.152 MHz and peaking 3.16 / 3.65 dB at FCW 6 / 7.
     - high
     - the fine array of one varactor length (commit a45eaa1): every device at L 0.55 in one
       width bin, bits 4 to 7 from 16-LSB units, bits 0 to 3 and DITHER from width-difference
       pairs, stiff controls and equal node loads; DITHER weighs 0.93 / 1.05 mean LSBs at ss_hot,
       FCW 6 / 7, and the fine DNL is 0.370 / 0.345 / 0.386 LSB at tt / ss_hot / ff_cold.
     - model bench, development runs of commit a45eaa1: 1.397 / 1.569 MHz and 1.60 / 1.69 dB at
       ss_hot, FCW 6 / 7 (3.16 / 3.65 dB on commit b835e6b), 1.509 MHz and 1.42 dB at tt, FCW 8,
       1.514-1.63 MHz and at most 1.48 dB at ff_cold, FCW 6-8; the CI run of commit f1ce2da
       repeats these (1.397-1.630 MHz, at most 1.687 dB over the corners and FCW 6-8, jitter 9.63
       ps at ss_hot): met; dco bench at every corner (doc/failures.md)
   * - P20
     - The loop bench's tuning guessed the band from a period linear in the band code and, on the
       new bias at ss_hot, preset FINE 16.9 of band 26: the run drifted and held no cycle.
     - medium
     - the tuning reads the next band toward mid-range while the target code lies in the fine
       range's outer quarters (benches/loop/loop.py).
     - loop bench at ss_hot, development run of commit 2acdc72: band 25 at FINE 83.5, drift
       +0.0008 UI a cycle, 12 cycles held
   * - P21
     - The band step's gain bursts in TRACK (64 probes of FINE ±16 codes, 32 cycles apart, after
       every 8-code move of FINE, about 1 °C of drift) each move the phase by up to ~0.1 UI, so the
       output's jitter during a burst is far above the jitter row, which the model judges at a
       constant temperature, where no burst runs.
     - medium
     - not fixed: a gain estimate that needs no injected step (the loop's own sigma-delta
       sequence correlated with the phase error) would replace the probes.
     - model bench ramp runs of commit fc0968c (the largest |phi_E| of the ramps 0.104 / 0.141 /
       0.158 UI at tt / ss_hot / ff_cold, the probes included); jitter during a burst not
       measured (pending: probe_jitter)
   * - P22
     - Driven as in the top, the TDC's codes alternated 3.0 / 0.2 steps wide.
     - high
     - split input inverter; FA and FB tails; clock delay.
     - model bench's TDC deck, CI run of commit 3fec720: DNL ≤ 0.60 LSB
   * - P23
     - The loop model started at phase error 0, not the transistors' phase: two codes off at ss_hot.
     - medium
     - start at FREFD−CKVP against the deck's boundary.
     - loop bench, CI run of commit 3fec720: model_agreement 17.0 % at ss_hot (was 47.6)
