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

RESULTS_TABLE

## Commands

Both do all the set-up on a fresh machine of this project's kind (Debian and Python packages;
the EDA tools and the sky130A kit under `$PDK_ROOT` come with the machine):

    tools/setup.sh && make loop     # the main job: the transistor loop at tt, FCW 8, from reset;
                                    # prints the lock time, writes docs/plots/lock_transient_tt_fcw8.png
    tools/setup.sh && make test     # the tests: the logic's bench and `signoff run signoff/adpll.toml`

The project needs `signoff`, the sign-off command of this machine, which judges every row of the
specification from the project's benches. Its last line is the verdict: only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
