# tramway-clock

tramway-clock is the core clock IP of a many-core accelerator in SKY130: an all-digital PLL after
Staszewski, with a phase-predictor TDC, that locks to a 100 MHz reference and gives four quadrature
phases (I, Q, IB, QB) at 300, 350 or 400 MHz (FCW 6, 7 or 8) from a three-stage current-starved
ring DCO running at 0.6 to 0.8 GHz. A counter of DCO edges, a reference retimed on the safer DCO
edge, a predictor that passes the ring phase nearest the reference into a short inverter-line TDC,
and a type-II digital filter with sigma-delta dither close the loop; a start-up sequencer, a
binary band search, a loop-gain calibration, a lock and loss detector and a register block run it
from reset and bring it back after a lost lock or reference. Everything clocked at DCO rate is
transistors; the loop's logic is synthesisable SystemVerilog.

## Block diagram

```
        register port (REQ/ACK, A, WD, RD)                 rst_n (async)
   +-------------------v-------------------------------------v--------------------------------------+
   | logic, SystemVerilog, clock CKR (~100 MHz): regs  sequencer  band_search  gain_cal              |
   |   phase_detector  pi_filter+SD  lock_detect (LOCKED, LOSS)                                      |
   |                  -> BAND[4:0] FINE[7:0] DITHER  SEL[2:0]  FORCE WIN[2:0]  LOCK  RCLR            |
   +---^ RV[5:0] ---------^ BIN[2:0] BINL[2:0] THERM[31:0] ----^ REF_LOST -----|-----------------------+
       |                  |                                   |               v
 FREF -+-> predictor: dummy mux -> FREFD      sampler (3 replicas) <-- P0..P5 -- DCO: 3-stage starved ring,
       |   SEL mux (gated by TDC_EN) -> CKVP -> TDC: 2 lines, 32 sense stages      band bank, fine array
       |   tdc_window <--- CKVD, CKR: TDC_EN opens WIN CKVD edges after CKR         ^ VBN VBP
       +-> retimer (both CKVD edges, the safer by BIN) -> CKR, BINL
                        counter (mod 64, ripple) <--- CKVD    CKV ----> divider /2 ---> 4 output buffers --> I Q IB QB
                        ref_watch <--- CKVD, CKR, RCLR --> REF_LOST (pin)
                                                         bias (threshold reference, start-up, RC filters)
   supplies: VDDA/VSSA bias and DCO (own pins) · VDD/VSS every other block and the logic · VDDO output buffers
```

Files: `xschem/` leaf cells (netlisted by the Makefile) · `blocks/` one SPICE block a file over
them, `blocks/adpll.spice` the top · `rtl/` the logic · `model/` the SystemVerilog block models,
the loop model around the RTL (`run_model.py`), the noise budget (`budget.py`) and the pull
curves that `make pull` writes · `benches/` decks and command benches (`dco`, `model`, `loop`,
`rtl`, one bench a block, the behavioural loop under `benches/behavioural/`) ·
`signoff/` the sign-off configuration, its locked limits and the pending list · `doc/` the design
review table (design_review.rst), failure notes, plots.

## Results

Every row of the specification, with the project's own rows after it. "Run" names the bench, the
corner(s) and the commit of the run that made the figure. Nothing is laid out yet, so every
transistor figure is on the schematic, with the wire capacitors of the architecture; the model's
figures come from the loop model on the blocks measured at each corner, and its jitter and phase
noise are estimates from simulated sensitivities on the schematic until the DCO is drawn. Rows not
met are listed, with their reasons, in `signoff/pending`, which CI prints; the review findings and
their tests are in `doc/design_review.rst`, the design failures in `doc/failures.md`. The CI run
below is `.ci/run` on a clean clone of commit cb06940 with an empty HOME (exit 0, SIGNOFF OPEN:
spec 57 of 69 items, the faults 3 of 3; 56 minutes 8 seconds on 8 cores, 296 core-minutes, over
CI's budget of 50 minutes and 240 core-minutes: pending ci_budget); the tables name it "CI run".

| # | row (signoff) | limit | figure (tt / ss_hot / ff_cold) | status | run |
|---|---|---|---|---|---|
| 1 | dco_fmin | ≤ 0.6 GHz | 0.559 / 0.542 / 0.573 GHz | met on the schematic | dco bench (DCO with its real loads), CI run |
| 1 | dco_fmax | ≥ 0.8 GHz | 0.887 / 0.902 / 0.880 GHz | met on the schematic | dco bench, CI run |
| 1 | dco_overlap | ≥ 1 MHz | 39.5 / 59.2 / 33.6 MHz | met on the schematic | dco bench, CI run |
| 1 | dco_fmax_cold | ≥ 0.8 GHz at ss, −40 °C | 0.853 GHz | met on the schematic | dco bench at the crossing, CI run |
| 1 | dco_overlap_cold | ≥ 1 MHz at ss, −40 °C | 28.95 MHz | met on the schematic | dco bench at the crossing, CI run |
| 1 | dco_fmin_hot | ≤ 0.6 GHz at ff, 125 °C | 0.512 GHz | met on the schematic | dco bench at the crossing, CI run |
| 1 | dco_overlap_hot | ≥ 1 MHz at ff, 125 °C | 73.55 MHz | met on the schematic | dco bench at the crossing, CI run |
| 1 | dco_top_cold | ≥ 0.8 GHz, drawn DCO at ss, −40 °C | — | not built: no layout (pending) | — |
| 2 | loop_bandwidth | 1.2–1.9 MHz | 1.394–1.590 / 1.403–1.578 / 1.353–1.493 MHz over FCW 6, 7, 8 | met (model) | model bench, CI run |
| 2 | loop_peaking | ≤ 2 dB | ≤ 1.958 / ≤ 1.727 / ≤ 1.900 dB over FCW 6, 7, 8 | met (model) | model bench, CI run |
| 2 | loop_bandwidth_cold | 1.2–1.9 MHz at ss, −40 °C | 1.664 / 1.788 / 1.660 MHz at FCW 6 / 7 / 8 | met (model) | model bench at the crossing, CI run |
| 2 | loop_peaking_cold | ≤ 2 dB at ss, −40 °C | 1.577 / 1.382 / 1.461 dB at FCW 6 / 7 / 8 | met (model) | model bench at the crossing, CI run |
| 3 | jitter | ≤ 15 ps rms | 9.92 ps at ss_hot, FCW 8 (6.47 at tt, 8.31 at ff_cold, not judged) | met (model, noise from the schematic) | model bench, CI run |
| 4 | lock_time | ≤ 15 µs | 6.80–7.60 / 6.72–7.48 / 6.69–6.76 µs over FCW 6, 7, 8 | met (model) | model bench, CI run |
| 5 | quadrature | ±10 ps at 3σ | — | not built: the quad bench and the dcc | — |
| 6 | ref_spur | ≤ −35 dBc | −59.5 / −55.6 / −55.4 dBc | met on the schematic | loop bench, CI run |
| 7 | power | ≤ 9 mW | 7.77 mW at tt (the transistors 5.99 mW over the held cycles, the logic 1.77 mW by report_power with the run's toggle rates) | met on the schematic | loop bench, tt, CI run |
| S | jitter_stretch | ≤ 11 ps rms | 9.92 ps at ss_hot | met (stretch, gates nothing) | model bench, CI run |
| — | loop_lock_tt | ≤ 15 µs | 0.15 µs (12 cycles held) | met on the schematic | loop bench, tt, CI run |
| — | loop_lock | ≤ 15 µs | 0.15 / 0.12 / 0.11 µs (held 12 / 15 / 16 cycles) | met on the schematic | loop bench, CI run |
| — | loop_cycles | 0 | 0 / 0 / 0 | met | loop bench, CI run |
| — | loop_cycles_run | ≥ 10 | 31 / 31 / 31 counted | met | loop bench, CI run |
| — | model_agreement | ≤ 20 % | 30.95 / 17.04 / 17.27 % | not met at tt (pending) | loop bench with the loop model, CI run |
| — | logic_bench | 0 failures | 0 failures (4 listed misses: R1's 100 ps bound) | met | rtl bench, CI run |
| — | logic_setup, logic_hold, logic_drc, logic_lvs | ≥ 0 ns, 0 | — | not built: the logic's OpenROAD flow | — |
| — | review_case1, review_case3 (project) | 0 failures | 0 of 16, 0 of 8 | met | rtl bench, CI run |
| — | review_case2, review_r6, review_r20 (project) | 0 failures | 0 of 4, 0 of 6, 0 of 2 | met | rtl bench, CI run |
| — | review_r37, review_r38 (project) | 0 failures | 0 of 6, 0 of 21 | met | rtl bench, CI run |
| — | logic_loss, logic_band_min, logic_fcw_port, logic_fcw_change, logic_cal_fail (project) | 0 failures | 0 each | met | rtl bench, CI run |
| — | logic_band_step (project) | 0 failures | 0 of 3 (one band step in TRACK, FINE down 90 codes on the band's edge) | met | rtl bench, CI run |
| — | logic_reset (project) | 0 unknown outputs | 0 of 202 checks | met | reset test (Icarus), CI run |
| — | gain_cal_bench (project) | 0 failures | 0 of 182 | met | gaincal bench, CI run |
| — | refwatch_bench (project) | 0 failures | 0 / 0 / 0 | met on the schematic | refwatch bench, CI run |
| — | dco_creep (project) | ±0.1 MHz | −0.014 / +0.030 / +0.041 MHz over 450 ns at a held code (the larger of node B started high and low) | met on the schematic | dco bench, CI run |
| — | dco_band_memory (project) | ±0.1 MHz | −0.084 / −0.084 / +0.062 MHz (from the band above less from below, 40 ns after) | met on the schematic | dco bench, CI run |
| — | dco_temp_drift (project) | ≤ 2.5 % | 0.81 / 1.51 / 8.85 % (the 800 MHz band at FINE 128 over −40, 27, 125 °C) | not met at ff_cold (pending, three attempts): the ring's coefficient follows the band | dco bench, CI run |
| — | loop_drift (project) | ±0.002 UI a cycle | +0.0016 / −0.0019 / −0.0013 | met | loop bench, CI run |
| — | loop_preset_check (project) | 1 | 1 (the copy 0.5 MHz off drifts +0.0060 UI a cycle) | met | loop bench, tt, CI run |
| — | loop_window_shift (project) | ±0.1 MHz | −0.174 / −0.016 / −0.048 MHz | not met at tt (pending) | loop bench, CI run |
| — | loop_first_cycles (project) | ±0.1 MHz | +0.057 / +0.071 / −0.064 MHz | met | loop bench, CI run |
| — | review_case5 (project) | ≥ 20 % | 84.6 / 43.6 / 55.6 % (the model at twice the bandwidth against the model) | met | loop bench with the loop model, CI run |
| — | model_budget_agree (project) | ≤ 25 % | 27.2 / 1.1 / 5.4 % (budget 8.23 / 10.03 / 7.86 ps against the model's 6.47 / 9.92 / 8.31) | not met at tt (pending) | model bench, FCW 8, CI run |
| — | review_r10 (project) | ≤ 11 ps rms | 10.62 ps at ss_hot, the worst of the lock code's fractions 0..7/8 | met (model) | model bench, CI run |
| — | model_ramp_locked (project) | 1 | 1 / 1 / 0 | not met at ff_cold (pending): the hot ramp lost LOCKED at −11.6 °C | model bench, FCW 8, CI run |
| — | model_ramp_phase (project) | ≤ 0.25 UI | 0.126 / 0.123 / 21.0 UI | not met at ff_cold (pending, the band search after the loss) | model bench, FCW 8, CI run |
| — | model_ramp_bw_lo (project) | 1.2–1.9 MHz | 1.606 / 1.633 / 1.463 MHz | met (model) | model bench, FCW 8, CI run |
| — | model_ramp_bw_hi (project) | 1.2–1.9 MHz | 1.819 / 1.610 / 4.645 MHz | not met at ff_cold (pending, the gains of the relock) | model bench, FCW 8, CI run |
| — | loop_cycles_total (project) | ≤ 360 | 356 DCO cycles a corner | met | loop bench, CI run |

At ff, 125 °C the loop does not lock (pending counter_ff_hot).

The loop bench (benches/loop) measures the blocks at the corner first: the TDC's code sweep gives
its step and offset, and a tuning deck of the DCO with its loads gives the band, the fine code and
the LSB as the mean step over 16 codes. The logic is compiled with N̂6, the TDC offset and the gains
for that LSB, as calibration would set them, and reports them in its monitor log; the bench stops
if they differ from those asked. The whole deck then runs once, 356 DCO cycles with the logic
co-simulated and CKR reaching it 0.5 ns late, as a clock tree would deliver it (R34). The band
comes from the register block's band override and the loop is opened by its open-loop override
(both deposited in the registers); the state TRACK and the integrator, which have no override, are
deposited (FINE and DITHER from the integrator, SEL following the predictor), the TDC window forced
open for three reference cycles and then in TRACK's timing for five. ngspice pauses before the
release edge, and release.py fits every edge of a ring node over the held-code cycles for the code
that gives 800 MHz, loads it into the integrator and moves FREF's later edges so that the phase
error starts near zero; R_R is aligned two edges later. After three cycles in lock ngspice pauses
again, FREF's delay steps by 0.13 UI across a sixth boundary (FREF edge 14), and the run goes on for
29 more cycles, whose phase errors up to edge 40 are read. At tt a copy with its preset 0.5 MHz off
runs beside it, and its drift must exceed the loop_drift limit. Every band unit's inner node is
saved, and the bench prints how far an off unit's node moved over the run. After the run the loop
model is started as the run was (its preset; the ring's phase at the first edge in lock, read from
FREFD's rise against CKVP's and the TDC deck's sampler boundary; its drift as a frequency offset;
the delays of the model bench's decks) and given the same step; model_agreement compares the two
phase-error sequences. At tt the power row sums the transistors' supply power
over the held cycles, less the deck's stand-in for the logic's supply charge, and the logic's power
from OpenSTA's report_power on its synthesised netlist with the run's toggle rates (`make power`).

Since the band units hold no charge (R33) the ring is flat at a held code, and with the TDC's
codes even as the top drives it (P22) the loop holds lock after the step at every corner (12 / 15 /
16 cycles held, 12 asked, CI run). The earlier creep was the band bank, and the earlier loop runs'
logic ran on the RTL's default gains and tt's TDC figures at every corner, because Icarus ignored the
bench's instance parameters (doc/failures.md): the model, which ran the calibrated gains, disagreed
by 30-155 %. With the logic's parameters reaching it, and the model started at the ring's measured
phase rather than at the monitor's 0 on the first edge in lock (P23), the model agrees within 30.95
/ 17.04 / 17.27 % (CI run); at tt the transistors read the step one tap larger for six edges. The lock transient of the tt run is
doc/plots/lock_transient_tt_fcw8.png, drawn by benches/loop/plot_lock.py from the monitor log of
the tt run of commit 9a2e021 (`signoff sim` of the loop bench, the old bias). The behavioural loop's
lock from reset is
doc/plots/lock_transient_behavioural_tt_fcw8.png.

The model bench (benches/model, a signoff command bench over every block) measures the blocks at
the corner through signoff's header and netlists, in the same run: the DCO with its real loads
(nine bands on one staircase, the lock band's fine curve, its neighbours, the DITHER unit), the TDC's
code sweep (step, offset in the sampler's frame, every tap), the delays from FREF to FREFD, from
the chosen CKV edge to CKR and through the code drivers, and at FCW 8 the ring's impulse
sensitivity from 24 charge kicks against a kick-free run and `.noise` at 24 bias points of the
cycle, with the bias's output noise through the ring's measured sensitivity to VBN and VBP. Then
the loop model (model/: real-number SystemVerilog models of the DCO with its pull curve and seeded
white and flicker FM, the TDC, the sampler and predictor, the retimer, the counter and the divider,
around the unmodified RTL, in Verilator) runs from reset release: band search, calibration, ACQUIRE
and LOCK (lock_us), 16 tones on FREF's phase over 2^20 cycles (bw_mhz, peaking_db), and at FCW 8
2^15 cycles of the 400 MHz output with the ring's and FREF's noise (jitter_ps, 10 kHz to 50 MHz,
and again with the lock code's fraction moved by 1/8 to 7/8 of an LSB). Last, model/budget.py sums
the phase noise by source through the loop's z-domain transfer with the calibrated gains and the
pull curve's worst slope. Its figures, and the jitter, are estimates from simulated sensitivities:
ngspice's devices are silent in transient. The jitter is on the schematic until the DCO is drawn.
On the new bias and the fine array of one varactor length (CI run) the loop reads 1.35-1.59 MHz and
at most 1.96 dB over the corners and FCW 6-8 (1.66-1.79 MHz and at most 1.58 dB at ss, −40 °C),
lock from reset takes 6.7-7.6 µs, and ss_hot reads 9.92 ps of jitter (the budget 10.03 ps); on the earlier fine array ss_hot read 13.46 ps, 1.15-1.25
MHz and up to 3.65 dB (P19). The phase noise by source at ss_hot is doc/plots/phase_noise_ss_hot_fcw8.png
(`make model`, commit 1053ddf, the old band bank). Each call costs 2.4-3.3 minutes of measurement (8.2 at ff_cold, FCW 8, where the noise
deck's operating points need gmin stepping), and the three FCW runs of a corner run side by side.

At FCW 8 the model bench also reads the lock band at FINE 128 in held-code decks at the corner, at
a second temperature 10 °C toward the middle of the range, at VDDA ±1% and at −40 and 125 °C,
each with the bias's operating point found and held at that point (FINE 96 and 160 give the LSB at
the corner and the ends). On the new bias the local slope 10 °C toward mid-range reads −133 / +435 /
−711 ppm/K and the VDDA sensitivity 822 / 1097 / 560 ppm/mV at tt / ss_hot / ff_cold (CI run; on the
old bias 2998 / 2100 ppm/K at tt / ss_hot). The ring is not linear in temperature (on the old bias a
linear form from the 10 °C read missed the ends by 2-4.5%, and the LSB moved 7-22% beyond the ring's
speed there), so the model's DCO scales
every code piecewise between the temperatures read (speed and LSB) and linearly in VDDA, whose
square term reads below 0.5% at ±5%. These reads cost 40-52 s of CPU a corner. The model's
`ramp` mode locks from reset at the corner, then ramps to −40 °C and to 125 °C at 165 °C a ms,
with VDDA moved at 0.18 V a ms to the end of 1.71-1.89 V that moves the ring the same way, holds
2,000 cycles, and runs the tones there on the gains of the first lock (write-overrides of α and ρ
where the loop calibrated again). budget.py's closed-loop formula on the end's lock point is
printed beside the tones' figure. VDDA's ±5% alone moves the ring by ±4-8%, beyond the fine range,
so the logic steps the band in TRACK (R36, rtl/band_step.sv): when FINE has stayed within 31 codes
of a rail for 64 cycles it probes the next band for one cycle at a time with FINE moved by the
step's estimate, measures the step from the phase error four edges later (up to three rounds of 32
probes), and moves BAND and the integrator on one CKR edge. Bursts of 64 one-cycle probes of FINE
±16 codes, after every 8-code move of FINE, measure the slide per code, from which α and ρ follow
the ring's LSB over temperature. With it LOCKED holds through both ramps at every corner (rows
model_ramp_*). A burst's probes each move the phase by up to ~0.1 UI, so the jitter row, judged at a
constant temperature where no burst runs, does not cover the minutes of a temperature change
(P21, pending probe_jitter).

The bias's noise set the DCO's phase noise until issue 15 (-80 dBc/Hz at 1 MHz at tt, 45.9 ps of
jitter in the loop model): its outputs reach the tails through RC filters of ~10 kHz (VBN, 2.0 MΩ,
7.2 pF) and ~15 kHz (VBP, 0.70 MΩ, 14.4 pF), with a fast start of ~0.2-0.3 µs, and the ring's own
devices set the noise (the bias's share at 1 MHz is -112 / -116 dBc/Hz at tt / ss_hot).

The ring at a fixed tail current runs ~20% faster from -40 to 125 °C, and its frequency follows
about the square root of the current, so the bias's current falls with temperature: the reference
is M1's gate-source voltage in weak inversion across a high_po resistor, whose temperature
coefficient the kit models (xhigh_po's body is a behavioural resistor in ngspice and its
coefficient is not simulated). Band 20 at a held code stays within ±1.0 / 1.8 / 1.3% over -40 to
125 °C at tt / ss / ff (held-code decks), against 0.27% a °C before, so the range's extremes are
ss_hot's top and ff_cold's bottom again and the crossing rows are met. The coefficient still follows
the band: a heavily loaded ring follows its current more closely (about I^0.63 in band 4 against
I^0.40 in band 28, held-code decks with ideal band units), so low bands slow when hot, and the 800
MHz band drifts 0.74 / 2.47 / 8.27% at tt / ss_hot / ff_cold (bands 20 / 24 / 11, CI run of commit
5e8b5ab; dco_temp_drift, pending after three attempts: a transmission-gate band unit, and a bias
coefficient set by the band code, which no band-only coefficient fits at every corner and which
creeps behind the bias's filters after each band change). The band step in TRACK carries a locked
part over the drift. At ss_hot the tails carry ~40% less current than on the old bias, which ran
hot, so the ring swings less and its noise rises.

The fine array is built of one varactor length (L 0.55, every device in one model bin): bits 4-7
from 1, 2, 4 and 8 units of 16 LSBs, bits 0-3 and DITHER from width-difference pairs, each control
driven by a four-times inverter and every ring node loaded alike. The earlier array's pairs, at
other lengths than its large bits, weighed 1.31-1.43 mean LSBs at ss_hot on the new bias, so the
sigma-delta fraction stepped back at each integer wrap (P19: 3.65 dB of peaking at ss_hot, FCW 7).
The new array's fine DNL is 0.370 / 0.345 / 0.386 LSB at tt / ss_hot / ff_cold (0.643 at ss, −40 °C,
pending fine_dnl_cold), at the price of 4.5% of the top code, since each pair keeps one unit
inverted (dco bench, development runs of commit a45eaa1).

RST_N is held low until the bias has settled: after a supply ramp slower than 1 V/µs, until its
16 µs filters have settled.

The logic calibrates itself between the band search and ACQUIRE. gain_cal takes a coarse K̂_DCO
from FINE = 128 ± 32, commands a slide of 1/4 sixth a cycle and takes N̂6 from 256 cycles of TDC
codes (the mean code step with SEL held less the mean step where SEL moves, which cancels the
slide), then a fine K̂_DCO about the predicted lock code, and sets α and ρ for 1.5 MHz with the
loop's own latency. In its bench (benches/gaincal, 180 cases of residual, slide, FCW and corner
figures, the TDC's step and offset as the model bench's deck reads them at the lock band of each
corner and FCW) it takes at most 452 reference cycles (CI run; at FCW 6, ff_cold the TDC reads only 1.3-1.4 sixths past the SEL edge, and on the loop
bench's deck figures one case takes 475 cycles, pending gaincal_margin), and in the rtl bench the loop locks from reset in
668-742 cycles (cycle model, FCW 6, 7, 8). LOSS, an FCW change and an ACQUIRE without LOCKED for
512 cycles return to the band search; a lost reference holds the codes until REF_LOST is cleared,
and an FCW written meanwhile sends the loop to a new band search. REF_LOST reaches the sequencer
through two flops on CKR, and LOCK falls with it at once.
The logic takes RV, the counter's capture, on CKR's falling edge, so the count it reads has
settled whatever the clock tree's delay (R34); the arithmetic on it waits for the next rising edge.
The synthesis timing run (`make timing`: Yosys onto the slow library with Kogge-Stone adders, each
block mapped by its own ABC run without the scripts that ripple them again, OpenSTA at the slow and
fast libraries, 5% derate, CKR 0.5 ns late and 0.2 / 0.05 ns of setup / hold uncertainty) meets the
7.0 ns period at the fast library (+0.92 ns) and misses it by 5.50 ns at the slow one; hold meets
at both (+0.61 / +0.15 ns). gain_cal, its dividers and the lock detector meet; what misses is the
loop's own arithmetic within one cycle (the TDC thermometer to the fraction, −5.5 ns; the filter's
products and integrator, −3.3 to −5.1 ns; the band search's count, −1.9 ns), which needs a cycle of
loop latency carried into the gains and the model (2,181 flops, 19,414 cells, 163,835 µm²,
development run of commit 29486b1; pending: timing). The kit's dlclkp gates the clocks of what
idles in TRACK by write and update enables (gain_cal and its dividers, the threshold scan, the
register block, the band search, band_step's probe machine, the sequencer's counters, the filter's
gain copies, the lock detector: 14 gates, 1,908 flops behind them, rtl/clock_gate.sv). `make power`
(the same netlist at the tt library, CKR at 100 MHz, the input toggle rates of a loop run's monitor
log in TRACK) reads 2.79 mW for the logic (1.16 mW in clock pins), against 11.8 mW before the gates
(development run of commit 29486b1); with the transistors' 5.95 mW of run B1 that is ~8.7 mW against
9 mW for the whole IP, but no loop run has printed the row on it yet (pending: power).

The DCO and its bias run from pins of their own (VDDA, VSSA): on the shared package return the
TDC window's burst moved the ring by 0.8 MHz. `make pull` (codes held ~4 MHz above lock, FREF's
landing phase sliding over more than one UI, development run on the blocks of commit 222ddc2, with
the filtered bias) reads 0.30 / 0.49 / 0.48 MHz a UI at tt / ss_hot / ff_cold, against the 0.6 MHz
a UI that R29 allows; it writes each curve to model/pull_<corner>.json, which the model's DCO reads.

Figures of the blocks from their own benches (benches/<block>/, plain ngspice decks), on the
schematic, in development runs unless a row names its run:

| block | figure (tt / ss_hot / ff_cold) | bench |
|---|---|---|
| dco | on the new bias and the fine array of one varactor length: fmin 0.559 / 0.542 / 0.573 GHz, fmax 0.887 / 0.902 / 0.880 GHz, overlap 39.5 / 59.2 / 33.6 MHz (CI run); top code 1.245 / 1.033 / 1.544 GHz, fine DNL 0.370 / 0.345 / 0.386 LSB (0.643 at ss, −40 °C), DCO power 2.18 mW at ff_cold (development runs of commits a45eaa1 and 29486b1); at ss, −40 °C fmax 0.853 GHz, at ff, 125 °C fmin 0.512 GHz (CI run); the 800 MHz band at FINE 128 drifts 0.81 / 1.51 / 8.85 % over −40 to 125 °C (CI run) | dco (with its real loads) |
| bias | a threshold-referenced core (M1's VGS in weak inversion over a high_po resistor): reference 8.49 / 5.97 / 10.99 µA (8.55 at ss, −40 °C), 0.115 / 0.077 / 0.157 mW, one operating point; the N tails' current falls 430 / 361 / 261 µA at −40 / 27 / 125 °C at tt as the ring at a fixed current speeds up; settles to 1% in 0.19 / 0.26 / 0.14 µs from EN (0.28 at ss, −40 °C) after supply ramps of 1 V/µs or faster, which the 1 V/µs and 1 V/ns ramps and the second-point run show at every corner, with the ring as load too (development runs of commit 020c049); a start from EN leaves VBN 1.0-1.1 mV high, decaying at 16 µs (pending bias_filter) | bias (run.sh) |
| predictor | worst FREFD-to-BIN 0.62 / 1.11 / 0.48 ns for FREF on a sixth boundary (0.375 ns asked), after the sense stage's keepers | predictor (pred_boundary) |
| retimer | 96 boundary cases a corner with BIN up to FREFD + 1 ns: one CKR an edge, BINL right; CKR lags FREFD 1.31-2.32 / 1.43-2.44 / 1.23-2.23 T_V at 0.8 GHz | retimer |
| tdc | as the top drives it, at the lock band of FCW 6-8: step 18.5-18.6 / 23.5-23.6 / 14.5-14.6 ps, DNL at most 0.36-0.40 / 0.33-0.45 / 0.49-0.58 LSB, the first tap 5.5-6.1 / 6.2 / 5.3 steps before the sampler's boundary; at ss, −40 °C 23.0-23.1 ps, 0.47-0.60 LSB, 4.9-5.1 steps (blocks/tdc.spice's header, CI run) | model (tdc_code.spice) |
| tdc_window | opens 0.86–1.78 / 0.84–1.76 / 0.88–1.79 T_V before FREFD at 0.8 GHz, counts right to the top code (commit e1803e3) | tdcwin |
| counter | counts right to 2.4 / 1.8 / ≥ 2.6 GHz at tt / ss_hot / ff_cold (commit e1803e3), and miscounts at ff, 125 °C (pending counter_ff_hot) | counter |

## Register map

The logic's register block sits behind a four-phase req/ack port. The master sets A, WE and WD,
raises REQ and holds them until ACK rises, then drops REQ; RD is valid while ACK is high. REQ
passes a two-flop synchroniser on CKR, so an access takes about four reference cycles and needs
FREF: while the reference is lost the port does not answer. Addresses and fields are listed below
(reset values in brackets; w1c: write 1 to clear).

| addr | name | access | fields |
|---|---|---|---|
| 0 | CTRL | rw | [0] enable [1]: low holds the loop in RESET; [1] restart (write 1: back to SETTLE); [2] open loop [0]: the filter takes no phase error, FINE holds the integrator's code |
| 1 | STATUS | r, w1c | [2:0] state (0 RESET, 1 SETTLE, 2 BAND_SEARCH, 3 CAL, 4 ACQUIRE, 5 TRACK, 6 HOLD); [3] LOCKED; [4] LOSS, sticky, w1c; [5] REF_LOST, w1 clears the watchdog; [6] ERR, sticky, w1c (calibration failed or FCW refused); [7] CAL_VALID |
| 2 | FCW | rw | [3:0] FCW [8]; 6, 7 or 8, any other value is refused (ERR set, FCW kept); a new value restarts the band search |
| 3 | OVR | rw | override enables [0]: [0] band, [1] fine, [2] α, [3] ρ, [4] integrator |
| 4 | BAND_OVR | rw | [4:0] band while OVR[0] [16]; floored at BAND_MIN |
| 5 | FINE_OVR | rw | [7:0] FINE while OVR[1] [128]; DITHER is then 0 |
| 6 | ALPHA_OVR | rw | [11:0] α in fine LSBs a sixth, 8 fraction bits, while OVR[2] [1318] |
| 7 | RHO_OVR | rw | [9:0] ρ in fine LSBs a sixth a cycle, 12 fraction bits, while OVR[3] [497] |
| 8 | INT_OVR | rw | [15:0] signed integrator in fine LSBs from mid, 8 fraction bits: held there while OVR[4], and the preset on entry to ACQUIRE |
| 9 | K_DCO | r | [11:0] K̂_DCO from the calibration, MHz a fine LSB, 12 fraction bits |
| 10 | N6 | r | [9:0] N̂6 from the calibration, TDC taps a sixth of a DCO period, 4 fraction bits |
| 11 | CODES | r | [4:0] BAND, [15:8] FINE |
| 12 | PHI | r | [15:0] phase error, sixths of a DCO period, 8 fraction bits |
| 13 | BAND_MIN | rw | [4:0] floor of the band search and of BAND_OVR [0] |
| 14 | ALPHA | r | [11:0] α in use |
| 15 | RHO | r | [9:0] ρ in use |

## Commands

Both do all the set-up on a fresh machine of this project's kind (Debian and Python packages;
the EDA tools and the sky130A kit under `$PDK_ROOT` come with the machine):

    tools/setup.sh && make loop     # the main job: the loop bench's whole transistor run at tt,
                                    # FCW 8 (tuning, cycles in lock, a 0.13 UI step, settling),
                                    # each reference cycle's phase error, FINE and SEL as it goes,
                                    # and doc/plots/lock_transient_tt_fcw8.png
    tools/setup.sh && make test     # the tests: the logic's bench, the loop bench's measurement
                                    # tests and `signoff run signoff/adpll.toml`

The longer runs are make targets, whose results are recorded in doc/failures.md and
doc/design_review.rst: `make loop-corners` (the same run at ss_hot and ff_cold), `make pull` (codes
held ~4 MHz off lock at every corner, FREF's landing phase sliding over more than one UI, the pull
in MHz a UI), `make loop-long` (800 DCO cycles from a 0.1 UI phase error to the lock detector's
LOCK, tt) and `make loop-settle` (the run with fitted oscillator, counter and divider at every
corner). `make loop CKR_DELAY=0.8n` delays CKR into the logic by another figure than the bench's
0.5 ns. `make power` prints the logic's power (report_power at tt). `make model` runs the model bench outside signoff at ss_hot, FCW 8 (CORNER=tt FCW=6 for
another) and draws doc/plots/phase_noise_ss_hot_fcw8.png. `make lock-behavioural` draws the
behavioural loop's lock from reset in about two minutes.

The project needs `signoff`, the sign-off command of this machine, which judges every row of the
specification from the project's benches. Its last line is the verdict: only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
