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
   |   lock_detect              -> BAND[4:0] FINE[7:0] DITHER  SEL[2:0]  FORCE WIN[2:0]  LOCK          |
   +---^ RV[5:0] ---------^ BIN[2:0] BINL[2:0] THERM[31:0] -------------|----------------------------+
       |                  |                                             v
 FREF -+-> predictor: dummy mux -> FREFD      sampler (3 replicas) <-- P0..P5 -- DCO: 3-stage starved ring,
       |   SEL mux (gated by TDC_EN) -> CKVP -> TDC: 2 lines, 32 sense stages      band bank, fine array
       |   tdc_window <--- CKVD, CKR: TDC_EN opens WIN CKVD edges after CKR         ^ VBN VBP
       +-> retimer (both CKVD edges, the safer by BIN) -> CKR, BINL
                        counter (mod 64, ripple) <--- CKVD    CKV ----> divider /2 ---> 4 output buffers --> I Q IB QB
                                                         bias (poly-R reference, start-up, RC-filtered VBN, VBP)
   supplies: VDDA/VSSA bias and DCO (own pins) · VDD/VSS every other block and the logic · VDDO output buffers
```

Files: `xschem/` leaf cells (netlisted by the Makefile) · `blocks/` one SPICE block a file over
them, `blocks/adpll.spice` the top · `rtl/` the logic · `benches/` decks and command benches
(`dco`, `loop`, `rtl`, one bench a block, the behavioural loop under `benches/behavioural/`) ·
`signoff/` the sign-off configuration, its locked limits and the pending list · `doc/` the design
review table (design_review.rst), failure notes, plots.

## Results

Every row of the specification, with the project's own rows after it. "Run" names the bench, the
corner(s) and the commit of the run that made the figure. Nothing is laid out yet, so every
transistor figure is on the schematic, with the wire capacitors of the architecture. Rows not met
are listed, with their reasons, in `signoff/pending`, which CI prints; the review findings and
their tests are in `doc/design_review.rst`, the design failures in `doc/failures.md`.

| # | row (signoff) | limit | figure (tt / ss_hot / ff_cold) | status | run |
|---|---|---|---|---|---|
| 1 | dco_fmin | ≤ 0.6 GHz | 0.565 / 0.569 / 0.561 GHz | met on the schematic | dco bench (DCO with its real loads), CI run (clean clone) of commit 0790e87 |
| 1 | dco_fmax | ≥ 0.8 GHz | 0.856 / 0.876 / 0.875 GHz | met on the schematic | dco bench, CI run (clean clone) of commit 0790e87 |
| 1 | dco_overlap | ≥ 1 MHz | 28.6 / 26.3 / 33.2 MHz | met on the schematic | dco bench, CI run (clean clone) of commit 0790e87 |
| 2 | loop_bandwidth | 1.2–1.9 MHz | — | not built: the model bench | — |
| 2 | loop_peaking | ≤ 2 dB | — | not built: the model bench | — |
| 3 | jitter | ≤ 15 ps rms | — | not built: the model bench | — |
| 4 | lock_time | ≤ 15 µs | — | not built: the model bench | — |
| 5 | quadrature | ±10 ps at 3σ | — | not built: the quad bench and the dcc | — |
| 6 | ref_spur | ≤ −35 dBc | — / — / −52.7 dBc (step runs) | not met: no step-run figure at ss_hot (start missed), tt bench out of time (its step-run folder reads −52.3 dBc) (pending) | loop bench, step runs, CI run (clean clone) of commit 0790e87 |
| 7 | power | ≤ 9 mW | — | not met: the tt lock run has no locked end (pending) | loop bench, tt lock run, CI run (clean clone) of commit 0790e87 |
| S | jitter_stretch | ≤ 11 ps rms | — | not built: the model bench | — |
| — | loop_lock_tt | ≤ 15 µs | — (no LOCK: the run starts at 0.104 UI for 0.1, reaches +0.02 UI at 0.2 µs, then drifts to −0.06 to −0.12 UI as the deck's 800 MHz code moves by ~8 codes; the bench ran out of its 110 minutes at 0.87 µs of the run) | not met (pending, six attempts in doc/failures.md) | loop bench, tt lock run, CI run (clean clone) of commit 0790e87; transient doc/plots/lock_transient_tt_fcw8.png from that run's monitor log |
| — | loop_lock | ≤ 15 µs | 0.833 µs at tt (settling deck, development run); ss_hot, ff_cold not run | not run in CI: the settling deck costs 4.4 s a DCO cycle, ~60 minutes a corner, beside the tt lock run (`make loop-settle`) | settling deck through a serial copy of the loop bench's path, tt, stand-ins of commit 0790e87 |
| — | loop_cycles | 0 | — / — / 0 | not met: no step-run figures at ss_hot (start missed), tt bench out of time (its step-run folder: 0 of 35) | loop bench, step runs, CI run (clean clone) of commit 0790e87 |
| — | loop_cycles_run | ≥ 10 | — / — / 35 | not met at tt and ss_hot, as loop_cycles | loop bench, step runs, CI run (clean clone) of commit 0790e87 |
| — | model_agreement | ≤ 20 % | — | not built: the model | — |
| — | logic_bench | 0 failures | 0 failures (3 listed misses: R1's 100 ps bound) | met | rtl bench, CI run (clean clone) of commit 0790e87 |
| — | review_case1, review_case3 (project) | 0 failures | 0 of 16, 0 of 4 | met | rtl bench, CI run (clean clone) of commit 0790e87 |
| — | logic_setup, logic_hold, logic_drc, logic_lvs | ≥ 0 ns, 0 | — | not built: the logic's OpenROAD flow | — |

That CI run ended SIGNOFF OPEN. The tt loop bench ran out of its 110 minutes: the frequency and
phase runs took ~32 minutes beside the other corners and the dco benches, and the 832-cycle lock
run ran at about 6.5 s a DCO cycle (budget 4.5), so CI holds no tt loop figure. The tt step run
had finished inside the bench, and its folder, read afterwards with the bench's own checks, gives
a start at +0.023 UI, 0 of 35 cycles wrong and −52.3 dBc at 7.1 s a cycle. The ff_cold step run
started at +0.023 UI and cost 9.1 s a cycle; at ss_hot the step run started at +0.299 UI for 0 and
printed no figures. The frequency runs moved the presets by −0.33 / −0.69 / +0.02% from the
tuning's codes. The lock transient of the transistor loop at tt,
doc/plots/lock_transient_tt_fcw8.png, is drawn by benches/loop/plot_lock.py from that CI run's
lock-run monitor log, which ends at 0.87 µs where the bench was stopped; it does not lock. The
behavioural loop's lock from reset is doc/plots/lock_transient_behavioural_tt_fcw8.png.

The loop bench (benches/loop) starts every transistor run in TRACK from the corner's own preset:
a tuning deck (the DCO with its bias, predictor, divider and output buffers, through the package)
finds the band and the fine code for 800 MHz at the corner, and the integrator carries the fraction
through the sigma-delta DITHER. The logic's registers are deposited by the co-simulation wrapper
(state TRACK, band, integrator, R_R aligned as the ACQUIRE preset does). A 14-cycle run of the
whole deck in TRACK then reads the DCO's frequency error from its phase errors, with the loop's
own code moves taken off, and the preset moves by it. A short phase run of the same deck reads the
phase error that the alignment leaves, and FREF is delayed so that the step run starts in lock and
the lock and settling runs start 0.1 UI off. The bias starts at its running mean, because the
ring's start otherwise kicks it and the frequency drifts by a few percent over ~100 ns, and every
deck runs with ngspice's device bypass off, which otherwise lets the bias creep with the time steps
(doc/failures.md).

Figures of the blocks, from their own benches (benches/<block>/, plain ngspice decks) in
development runs on the blocks of commit e1803e3, on the schematic, not in CI, except where a row
names its run. The retimer's bin latches now close at CKR (commit 0790e87); its bench gave 0
errors at tt and ss_hot after that change, and ff_cold was run only on an earlier form of it:

| block | figure (tt / ss_hot / ff_cold) | bench |
|---|---|---|
| dco | fmin 0.565 / 0.569 / 0.561 GHz, fmax 0.856 / 0.876 / 0.875 GHz, overlap 28.6 / 26.3 / 33.2 MHz, top code 1.33 / 1.23 / 1.43 GHz, LSB 0.30 / 0.31 / 0.31 MHz, DNL 0.95 / 2.14 / 1.44 LSB, DCO power 1.88 / 1.74 / 2.05 mW (CI run of commit 0790e87) | dco (with its real loads) |
| tdc | step 18.0 / 23.0 / 14.1 ps, DNL ≤ 0.19 LSB, span 575 / 735 / 452 ps, windowed power 1.01 / 0.94 / 1.08 mW | tdc |
| tdc_window | opens 0.86–1.78 / 0.84–1.76 / 0.88–1.79 T_V before FREFD at 0.8 GHz, counts right to the top code | tdcwin |
| counter | counts right to 2.4 / 1.8 / ≥ 2.6 GHz | counter |
| retimer | no skipped or doubled CKR, BINL right; CKR lags FREFD 1.30–2.27 / 1.42–2.39 / 1.22–2.19 T_V at 0.8 GHz | retimer |
| predictor | sampler and TDC input within 0–6 ps; BIN early by up to ~55 ps at the boundaries of sixths 3–5 (listed miss) | predictor |

MOS instances of the whole deck (an instance with `m=` counts once): 1,157 against 2,200 in the
first loop (loop bench, CI run (clean clone) of commit 0790e87).

## Commands

Both do all the set-up on a fresh machine of this project's kind (Debian and Python packages;
the EDA tools and the sky130A kit under `$PDK_ROOT` come with the machine):

    tools/setup.sh && make loop     # the main job: the whole transistor lock run at tt, FCW 8,
                                    # from the corner's preset with a 0.1 UI phase error, 800 DCO
                                    # cycles; prints its progress and the lock time, and writes
                                    # doc/plots/lock_transient_tt_fcw8.png
    tools/setup.sh && make test     # the tests: the logic's bench and `signoff run signoff/adpll.toml`

`make loop-corners` runs the same lock run at ss_hot and ff_cold side by side; its results are
recorded in doc/design_review.rst. `make lock-behavioural` draws the behavioural loop's lock from
reset in about two minutes.

The project needs `signoff`, the sign-off command of this machine, which judges every row of the
specification from the project's benches. Its last line is the verdict: only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
