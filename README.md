# tramway-clock

tramway-clock is the core clock IP of a many-core accelerator in SKY130: an all-digital PLL after
Staszewski, with a phase-predictor TDC, that locks to a 100 MHz reference and gives four quadrature
phases (I, Q, IB, QB) at 300, 350 or 400 MHz (FCW 6, 7 or 8) from a three-stage current-starved
ring DCO running at 0.6 to 0.8 GHz. A counter of DCO edges, a reference retimed on the safer DCO
edge, a predictor that passes the ring phase nearest the reference into a short inverter-line TDC,
and a type-II digital filter with sigma-delta dither close the loop; a start-up sequencer, a
binary band search and a lock detector run it from reset. Everything clocked at DCO rate is
transistors; the loop's logic is synthesisable SystemVerilog.

## Block diagram

```
                                                         rst_n (async)   FCW (pins until the register block)
   +---------------------------------------------------------v--------------v------------------------+
   | logic, SystemVerilog, clock CKR (~100 MHz): sequencer  band_search  phase_detector  pi_filter+SD |
   |   lock_detect                          -> BAND[4:0] FINE[7:0] DITHER  SEL[2:0]  TDC_EN  LOCK     |
   +---^ RV[5:0] ---------^ BIN[2:0] BINL[2:0] THERM[NT-1:0] ------------|----------------------------+
       |                  |                                             v
 FREF -+-> predictor: dummy mux -> FREFD      sampler (6 flops) <-- P0..P5 -- DCO: 3-stage starved ring,
       |   SEL mux (gated by TDC_EN) -> CKVP -> TDC line + sense flops      band bank, fine array
       +-> retimer (both CKV edges, the safer by BIN) -> CKR, BINL          ^ VBN VBP
                        counter (mod 64) <--- CKV ----> divider /2 ---> 4 output buffers --> I Q IB QB
                                                         bias (poly-R reference, start-up, replica VBP)
```

Files: `xschem/` leaf cells (netlisted by the Makefile) · `blocks/` one SPICE block a file over
them, `blocks/adpll.spice` the top · `rtl/` the logic · `benches/` decks and command benches
(`dco`, `loop`, `rtl`, the behavioural loop under `benches/behavioural/`) · `signoff/` the sign-off
configuration, its locked limits and the pending list · `docs/` failure notes, review table, plots.

## Results

Every row of the specification, with the project's own rows after it. "Run" names the bench,
the corner(s) and the commit of the run that made the figure. Status "met on the schematic": the
DCO is not laid out yet, so no extracted netlist is simulated. Rows not met are listed, with their
reasons, in `signoff/pending`, which CI prints; the review findings are in `docs/review.md`, the
design failures in `docs/failures.md`.

| # | row (signoff) | limit | figure | status | run |
|---|---|---|---|---|---|
| 1 | dco_fmin | ≤ 0.6 GHz | 0.565 / 0.569 / 0.562 GHz | met on the schematic | dco bench, tt / ss_hot / ff_cold, commit 6af0e54 |
| 1 | dco_fmax | ≥ 0.8 GHz | 0.856 / 0.875 / 0.876 GHz | met on the schematic | dco bench, tt / ss_hot / ff_cold, commit 6af0e54 |
| 1 | dco_overlap | ≥ 1 MHz | 29.2 / 27.5 / 33.9 MHz | met on the schematic | dco bench, tt / ss_hot / ff_cold, commit 6af0e54 |
| 2 | loop_bandwidth | 1.2–1.9 MHz | — | not built: the model bench | — |
| 2 | loop_peaking | ≤ 2 dB | — | not built: the model bench | — |
| 3 | jitter | ≤ 15 ps rms | — | not built: the model bench | — |
| 4 | lock_time | ≤ 15 µs | — | not built: the model bench (the behavioural loop, not the model, locks in 3.14 µs at tt, FCW 8) | behavioural loop (`make lock-behavioural`), tt, commit 6af0e54 |
| 5 | quadrature | ±10 ps at 3σ | — | not built: the quad bench (CKV duty 0.44–0.48 from the dco bench says it would miss) | — |
| 6 | ref_spur | ≤ −35 dBc | — | not measured: the whole transistor deck is too slow to reach lock (R8) | — |
| 7 | power | ≤ 9 mW | — | not measured: the whole transistor deck is too slow to reach lock (R8) | — |
| S | jitter_stretch | ≤ 11 ps rms | — | not built: the model bench | — |
| — | loop_lock | ≤ 15 µs | — | not measured (R8): the 200 ns slice costs 13.0 / 10.7 / 15.8 s a DCO cycle (2200 transistors), so reset → LOCK would need ~8.7 / 7.1 / 10.5 h on one thread | loop bench, tt / ss_hot / ff_cold, commit 6af0e54 |
| — | loop_lock_tt (project) | ≤ 15 µs | — | not met: as loop_lock | loop bench, tt, commit 6af0e54 |
| — | model_agreement | ≤ 20 % | — | not built: the model | — |
| — | logic_bench | 0 failures | 0 failures (3 listed misses: R1's 100 ps bound, docs/review.md) | met | rtl bench, commit 6af0e54 |
| — | review_case1, review_case3 (project) | 0 failures | 0 of 16, 0 of 4 | met | rtl bench, commit 6af0e54 |
| — | logic_setup, logic_hold, logic_drc, logic_lvs | ≥ 0 ns, 0 | — | not built: the logic's OpenROAD flow | — |

Figures of the blocks, from their own benches (benches/<block>/) in development runs on the blocks
as committed in 6af0e54, not in CI (docs/review.md; each bench's header says what it prints): TDC step 18.2 / 23.1 / 14.6 ps at tt /
ss_hot / ff_cold (tdc bench); K_DCO 0.305 MHz per fine LSB at 0.8 GHz, tt, r = 1.36 (dco bench);
counter counts right to 1.8 / 1.4 / 2.4 GHz (counter bench); output buffer 10–90 % 127 ps at
ss_hot (outbuf bench). The lock transient of the behavioural loop (stand-ins for every block, the
real RTL by d_cosim) is docs/plots/lock_transient_behavioural_tt_fcw8.png; the transistor loop's
lock transient (`make loop`) is not drawn yet, since that deck does not reach lock in a run.
Each block swapped into the behavioural loop as transistors, one at a time, at tt: docs/swaps.md
(bias, bias + DCO, divider + output buffers and the retimer lock; the counter and TDC runs were too
short to reach lock; the predictor was not run). The design review's loop tests on the behavioural
loop at tt, FCW 8 (benches/behavioural/review.sh): R1 10⁴ locked cycles with SEL constant, codes in
window and |φ_E| ≤ 0.014 UI (commit 1cf3abd); R2 open-loop slides ±0.5 MHz with 0 bad cycles of
1001 each way; R3 16 of 16 starts over ±32 UI lock (commit 6af0e54; docs/review.md).


## Commands

Both do all the set-up on a fresh machine of this project's kind (Debian and Python packages;
the EDA tools and the sky130A kit under `$PDK_ROOT` come with the machine):

    tools/setup.sh && make loop     # the main job: the transistor loop at tt, FCW 8, from reset;
                                    # prints the lock time, writes docs/plots/lock_transient_tt_fcw8.png
    tools/setup.sh && make test     # the tests: the logic's bench and `signoff run signoff/adpll.toml`

`make loop` runs the whole transistor deck for 9 µs of simulated time: at the measured 13 s a DCO
cycle (R8, docs/review.md) that is over a day on one thread, and no run of it has reached lock
yet, so its lock-time, power and spur analysis (benches/loop/loop.py) has not run on a locked
deck. `make lock-behavioural` draws the behavioural loop's lock in about two minutes.

The project needs `signoff`, the sign-off command of this machine, which judges every row of the
specification from the project's benches. Its last line is the verdict: only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
