# Block swaps in the behavioural loop

Each row is one run of the behavioural loop (benches/behavioural/loop.sp, the logic by d_cosim)
with the named block taken from blocks/ as transistors and every other block its stand-in:
corner tt (tt models, 1.8 V, 27 °C), FCW 8, NT 36, one ngspice thread, 2026-12-20. Every run
compiled rtl/ as it stood when it started; rtl/ did not change over these runs (checksum of
rtl/*.sv 904b571e4f68 at every start). The run stops at TSTOP (simulated time), chosen from a
100 ns run of the same swap so that it ends within about 40 minutes of wall time. R1 (design
review): over the locked cycles the run had, SEL constant, TDC code within N6/4..3N6/4 after the
85 ps offset (7.5..13.3 at 0.8 GHz) and |φ_E| < 1/16 UI (`loop_check.py r1` on the monitor log).
lock_us is the monitor log's first CKR edge with LOCK high (ngspice's own LOCK crossing, where
printed, is 9 ns earlier). Wall times are on a shared machine (8 cores, 6–11 processes running).

| swap (transistors) | run, start (UTC) | TSTOP | wall | 100 ns run | lock_us | band, FINE at lock | R1 over the locked cycles |
|---|---|---|---|---|---|---|---|
| none (all stand-ins; reference) | L_standin, 09:56 | 4 µs | 116 s | – | 3.19 | 8, 76 | held: 81 cycles, SEL 0, code 9–10, \|φ_E\| ≤ 0.014 UI |
| bias | L_bias, 09:58 | 4 µs | 285 s | 22 s | 3.19 | 8, 76 | held: 81 cycles, the reference's figures (the stand-in DCO only loads VBN/VBP) |
| dco | t_dco, 09:18 | 100 ns | 12 s | 12 s | no lock: the ring does not oscillate | – | – |
| bias dco | L_biasdco, 09:21 | 4 µs | 2078 s | 51 s | 2.98 | 19, 164 | held: 102 cycles, SEL 0, code 9–12, \|φ_E\| ≤ 0.029 UI (rms 0.012) |
| div2 outbuf | L_div2outbuf, 10:03 | 4 µs | 609 s | 37 s | 3.16 | 8, 76 | held: 84 cycles, SEL 0, code 9–10, \|φ_E\| ≤ 0.014 UI |
| retimer | L_retimer, 09:21 | 2.8 µs | 1823 s | 98 s | no lock within TSTOP (ACQUIRE, \|φ_E\| 0.014 UI at the end) | – | – |
| retimer | L_retimer4, 09:53 | 4 µs | 2050 s | (as above) | 3.05 | 8, 76 | held: 95 cycles, SEL 0, code 9–10, \|φ_E\| ≤ 0.014 UI |
| counter | L_counter, 09:23 | 1.2 µs | 2400 s | 211 s | no lock within TSTOP: too short (band search, step 4 of 5, at the end) | – | – |
| tdc (NT 36) | L_tdc, 09:33 | 250 ns | 2211 s | 886 s | no lock within TSTOP: too short (the run ends in SETTLE) | – | – |
| predictor | not run | | | | | | |

Notes on the rows
- **dco**: with the bias stand-in's levels (VBN 0.55 V, VBP VDD − 0.65 V) the ring's tails are
  nearly off and the ring does not run (node A stays within 6 mV of 0 V over 30 ns after the
  start kick), so no CKV, no CKR, and the logic never leaves reset. The bias block gives VBN
  0.918 V and VBP 0.392 V at tt (L_bias), so the DCO swap was run with the bias block (bias dco).
  Fix: the bias stand-in at the bias block's tt levels (VBN 0.92 V, VBP VDD − 1.41 V).
- **bias dco**: the transistor DCO locks band 19, FINE 164 (the stand-in's table put 0.8 GHz at
  band 8); the band search and the default loop gains (no gain calibration yet) take it to lock
  0.2 µs sooner than the stand-ins.
- **div2 outbuf**: the loop does not read the outputs; over 3.3–4 µs (280 output cycles) I, Q,
  IB, QB run at exactly CKV/2 (2500.005 ps against CKV 1250.002 ps), I→Q, I→IB, I→QB spacings
  within 0.06 ps of T/4, T/2, 3T/4 (the stand-in's CKV is an ideal 50% duty), I rises 10–90% in
  107 ps into 100 fF.
- **retimer**: R_V does not pair with BINL as c_int(BINL) = {1,1,1,1,2,2} assumes in 52 of 143
  checked cycles of SETTLE and band search (±1 UI, undone on the next cycle; the reference and the
  counter and tdc swaps: 0 of 143, 102 and 8). Cause: the block expects CKV/CKVB to be the
  predictor's CKVD/CKVBD (the sampler's replica-delayed P0/P3 through XV0/XV0D) and delays FREFD
  by copies of the sampler's clock buffer and of that buffer; the loop deck feeds it the stand-in
  DCO's undelayed CKV, so it sees FREF about d(XK0, XK1) + d(XV0, XV0D) (0.1–0.2 ns; XV0/XV0D alone 104 ps at tt
  by the block's comment) later than the
  stand-in sampler does, more than a sixth at the stand-in's 1.33 GHz band 16. The lock is not
  broken: the errors cancel over the band search's 16-cycle sums (same bands as the reference),
  and at lock FREF sits mid bin 0, where the retimer's margin holds. This is the bench's frame,
  not the block's. Fix (benches, not the block): a CKVD/CKVBD pair on the predictor stand-in (P0/P3
  through its replica delay and a buffer) with loop.sp wired as blocks/adpll.spice; until then the
  retimer swap's R_V pairing is not a test of the block.
  The monitor's first line (t = 0) holds x: the retimer's CKR rises from its DC point before reset;
  `loop_check.py` stops on it (the figures here drop that line).
- **counter**: through 1.2 µs the monitor log equals the reference's (state, band, FINE, SEL,
  BIN, BINL) except R_V, which is the reference's − 9 (mod 64) in all 120 cycles, a constant
  offset from reset (harmless: R_R is realigned on entering ACQUIRE), and two TDC codes one step
  apart (the stand-in TDC in both; adc_bridge places edges within a time step). Its pairing with
  BINL held in all 102 checked cycles; it counts the stand-in's 1.33 GHz (band 16) right.
- **tdc**: the run covers reset and SETTLE only (in SETTLE the prediction does not track, so
  most codes are out of span, 0); the in-span codes agree with the stand-in's within one step
  (13/13, 3/2).
- **predictor**: not run. blocks/predictor.spice now has the ports CKVD CKVBD; the stand-in and
  loop.sp's xpred line do not (18 nodes against 20), and loop.sp clocks the retimer and the
  counter from CKV/CKVB, not from CKVD/CKVBD as blocks/adpll.spice does. Running the predictor
  with the retimer and the counter together needs a loop deck wired as the top; at the counter's
  and the retimer's measured cost (~2 and ~0.6–0.9 s of wall a simulated ns) such a run would
  reach roughly 0.7 µs in 40 minutes (an estimate; not timed), far short of lock.

How the runs were made (build/run_swap/, not committed): `run_loop.sh` as it stood then could not
be used unchanged (all three are mended in it since: NT defaults to 36, the start kick is added for a
transistor dco or div2, and the temperature is TEMP_C): (1) with NT 32 (its default) the logic subcircuit, benches/common/logic.spice, now
has 36 THERM ports and the deck 32, so every run used NT=36 (nt_variant.py writes the 36-tap
stand-in TDC and deck); (2) the transistor ring and divider got the start kick that benches/dco and benches/loop give
them (`.ic v(xdco.A)=0 v(xdco.B)={vdd}`; I0, Q0 low, IB0, QB0 high), as loop.sp has none (a ring
at its DC point may not start; not tried without). A copy of the script
in the run folder adds these lines to loop_blocks.inc when dco or div2 is in.
(3) `TEMP=...` must not be passed to `run_loop.sh` in the environment: Icarus (iverilog) takes TEMP
as its temporary folder and fails ("Error opening temporary file 27/..."); the README's example
`CORNER=ss TEMP=125 ...` hits this. Fix: name the variable otherwise (e.g. TEMP_C) in run_loop.sh.
