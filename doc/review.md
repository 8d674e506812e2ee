# Review table

One line for each finding of the design review (R1–R10) and each case of the second review of the
plan: the test or run that shows it, and its latest result. A run is named by its bench, corner
and commit; "this commit" means the commit that carries this table. Figures come from the runs
named; nothing here was judged by reading alone unless it says so.

## Design review R1–R10

| finding | test or run | latest result |
|---|---|---|
| R1 lock mid-sixth, FREF off the ring edges | rtl bench (Verilator, cycle-level loop model with the measured tt TDC: 18.2 ps steps, 85 ps offset, K 0.305 MHz/LSB, R_V read one CKR late as in the hardware), T2: 10⁴ locked cycles at FCW 6, 7, 8 and with the ss_hot TDC step; behavioural loop (benches/behavioural, review.sh r1, NT 36), locked cycles at tt, FCW 8; transistor run: not run (R8) | rtl bench, commit 6af0e54: SEL constant, codes within N̂6/4..3N̂6/4 after the offset, \|φ_E\| ≤ 0.029 UI in every case: met. Listed miss: "FREF ≥ 100 ps from every edge in every cycle" fails at FCW 7 and 8 and with the ss_hot step (least 92, 76, 49 ps; mean 116, 106, 128 ps; wander ~7 ps rms): at 0.8 GHz mid-sixth is 104 ps from both edges, so the bound leaves ±4 ps. Behavioural loop (review.sh r1, NT 36), tt, commit 1cf3abd: r1_cycles 10000, r1_sel_changes 0, r1_code_out 0 (window 7.5..13.3, codes 9..11), r1_phie_out 0, \|φ_E\| ≤ 0.014 UI (rms 0.0007 UI): met. Transistor run: not run (R8) |
| R2 ε consistent across sixths and the P5→P0 wrap | rtl bench T5: open-loop slide ±0.5 MHz, 1000 cycles, FCW 6 and 8; behavioural loop review.sh r2: FINE frozen at lock, ±0.5 MHz, 1000 cycles each way, FREF crossing every ring edge | rtl bench, commit 6af0e54: worst 0.91 TDC steps (limit 2): met. Behavioural loop, commit 6af0e54: r2_bad 0 of 1001 each way, worst 0.019 / 0.010 UI (tolerance 0.029 UI): met. Before the R_V pairing fix it was 10 bad cycles each way (1 UI at each BINL 3↔4 crossing; docs/failures.md) |
| R3 phase re-alignment on closing the loop | rtl bench T6: 16 entry phases over ±32 UI at FCW 6 and 8; behavioural loop review.sh r3: 16 starts (R_V offset 8k UI, FREF start shifted) at FCW 8 and 6 | rtl bench, this commit: all lock, 68–131 cycles at FCW 6, 106–143 at FCW 8, largest \|FINE−128\| 36 / 21. Behavioural loop: 16 of 16 lock, spread 0.69 µs, FINE never at a rail. Not run: FREF stopped 1 µs while locked (needs ref_watch, not built) |
| R4 gain calibration | not built yet: gains are parameters from the tt benches | not built yet (signoff/pending: gain_cal, R4) |
| R5 logic timed at its real period | synthesis and OpenSTA at 5.5 ns on sky130hd by hand (Yosys/ABC, Kogge-Stone adders), not in CI | 6.1 ns at tt, 12.7 ns in the slow library: unmet; the flow is not built yet (signoff/pending: flow, R5) |
| R6 REF_LOST readable, port needs FREF | not built yet (ref_watch, register block) | not built yet (signoff/pending: ref_watch, regs, R6) |
| R7 quadrature over corners | div2 bench (benches/div2), tt/ss_hot/ff_cold, no mismatch; dco bench CKV duty | div2 with ideal complementary clocks: zero spacing error; 0.8 ps per ps of CK/CKB skew. DCO's CKV duty 0.44–0.48 (0.437 ss_hot): far from the 8 ps target, a duty-correcting CKV stage is needed. The quad bench (mismatch, 50 samples a corner) is not built yet |
| R8 the transistor loop's cost | the swaps of docs/swaps.md (each block as transistors among stand-ins, tt); the loop bench's 200 ns slice of the whole transistor deck from reset (benches/loop, signoff `loop`), every corner | 200 ns slice, commit 6af0e54: ss_hot 122 points a DCO cycle, 88 ms a point, 10.7 s a cycle with 2200 transistors: reset → LOCK (~3 µs) would need ~7.1 h on one thread; tt 154 points a cycle, 85 ms a point, 13.0 s a cycle (~8.7 h to lock); ff_cold 188 points, 84 ms, 15.8 s (~10.5 h); against the 60 minutes the issue allows. Earlier 20 ns probes at tt: ~110–170 points a cycle. KLU gave 1.3×, looser tolerances 1.5× more. The numerical-floor run (ideal supply, open loop, ≤ −60 dBc) is not built yet. CI prints the slice figures of this commit at every corner |
| R9 band bank covers the corner spread | dco bench (benches/dco/dco.sp) at tt, ss_hot, ff_cold, on the schematic (no layout yet) | r = 1.36 (fref 0.834/0.613 GHz); ratio 2.90 / 3.24 / 2.60 ≥ 1.5r = 2.04; fmin 0.565/0.568/0.563, fmax 0.856/0.874/0.878 GHz, overlap 29/27/34 MHz: rows met on the schematic. Fine range ÷ largest band step 1.80 / 1.45 / 2.33 (target 1.5: missed at ss_hot); ff_cold's bottom band 0.551 GHz (target ≤ 0.57: met by 19 MHz). After extraction: not built yet |
| R10 jitter budget, TDC step, ΣΔ dither | tdc bench (benches/tdc/tdc_sweep.spice) at every corner; the logic's first-order ΣΔ on DITHER (rtl bench); the model's jitter: not built yet | TDC step 18.2 / 23.1 / 14.6 ps at tt / ss_hot / ff_cold (≤ 25 ps at ss_hot: met), span 524 ps at ff_cold (≥ 420: met), DNL 0.2 LSB; ΣΔ DITHER in the logic. Jitter with the fine position swept: the model is not built yet |

## Second review of the plan (issue 4)

The cases were read against the design as built; each line says what was run.

| case | what it says, briefly | test or run | result |
|---|---|---|---|
| 1 | Presetting R_R to R_V + ε − c makes φ_E zero at whatever phase ACQUIRE is entered with, so the loop can hold FREF on a ring edge | the logic presets R_R to round(R_V + ε − c), as the case suggests (rtl/phase_detector.sv); rtl bench T3: ACQUIRE entered with ε = 0..7/8 UI at FCW 6 and 8 | already handled in the logic as first written: every entry settles mid-sixth 0 (code ≈ N̂6/2 + offset) |
| 2 | Clearing REF_LOST enters ACQUIRE uncalibrated, and a failed ACQUIRE has no exit | not built yet: ref_watch, LOSS and the sequencer's loss paths come with the next issue. Rule for that part: after REF_LOST clears, ACQUIRE only if calibration had completed, else BAND_SEARCH; a count-limited ACQUIRE returns to BAND_SEARCH | not built yet (signoff/pending: case4-2) |
| 3 | ε and c_int(BINL) wrap at different instants near P0, giving 1 UI errors | the logic adds the integer that brings ε within half a UI of BINL's mid-bin before c_int is used (rtl/phase_detector.sv); rtl bench T4: 0.1 UI steps landing FREF 21 ps before P0 with the ss_hot TDC step | already handled in the logic as first written: largest \|φ_E\| 0.14 UI after the steps, LOCK held |
| 4 | The sampler compares undelayed ring phases with the delayed FREF, so BIN disagrees with the TDC | predictor bench (benches/predictor) at tt/ss_hot/ff_cold: each P_k passes a replica of the SEL-mux path and the TDC's input before its sampler flop; the retimer and counter take CKVD/CKVBD from the same replicas (frame bench, benches/frame) | held for the plan; fixed: bin_errors 0 of 30 positions at every corner, mux–dummy mismatch ≤ 12 ps. The first fix left the retimer in a frame ~350 ps apart; see docs/failures.md and the frame bench's result |
| 5 | The model-agreement figure can pass with the model's bandwidth off by two | not built yet: the model. Definition the loop bench will use: φ is the phase error with its settled value removed, and the norm is taken over the settling time only; the 20% limit stays | not built yet (signoff/pending: case4-5) |
