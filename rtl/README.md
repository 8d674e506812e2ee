# rtl: the loop's logic (CKR domain)

Synthesisable SystemVerilog, one module a file, `timescale 1ps/1ps`, no package (so `rtl/*.sv`
compiles in any order).

| file | module |
|---|---|
| adpll_logic.sv | top: ports, parameters, wiring, the code selects (overrides, BAND_MIN, calibration) |
| sequencer.sv | RESET -> SETTLE (32) -> BAND_SEARCH -> CAL -> ACQUIRE -> TRACK, HOLD while REF_LOST; CAL_VALID; the 512-cycle ACQUIRE limit |
| phase_detector.sv | TDC decode, predictor (SEL), phase error phi_e, R_R and its alignment on entry to ACQUIRE |
| band_search.sv | binary band search at FINE = 128, then the better of b and b+1 |
| gain_cal.sv | loop-gain calibration: K̂_DCO, N̂6, then alpha and rho (R4) |
| udiv.sv | sequential divider for gain_cal |
| pi_filter.sv | type-II filter with alpha and rho from gain_cal or the overrides, integrator clamp and preset, first-order sigma-delta DITHER |
| const_mul.sv | constant gains as canonic-signed-digit shift-and-add (the count's preset gain) |
| lock_detect.sv | LOCKED after 64 cycles of \|phi_e\| < 1/16 UI; LOSS after 8 of 16 cycles over 1/4 UI or FINE within 8 of a rail |
| band_step.sv | TRACK: band steps when FINE nears a rail, and alpha and rho from the slide per code, both measured by one-cycle probes (R36) |
| regs.sv | register block behind the req/ack port (map in the top README) |
| clock_gate.sv | latch-based clock gate (the kit's dlclkp in synthesis) |

Sequence: from reset the loop settles 32 cycles, runs the band search, calibrates (gain_cal drives
FINE; a calibration that cannot succeed sets ERR and leaves the parameters' gains), presets the
integrator at the calibrated lock code (or from the band search's count after a failed
calibration) and aligns R_R on entry to ACQUIRE, and enters TRACK at LOCKED. LOSS, an accepted FCW
change and an ACQUIRE without LOCKED for 512 cycles return to BAND_SEARCH, which clears CAL_VALID.
An accepted FCW clears CAL_VALID in every state; in HOLD the state stays until the reference is
back. REF_LOST (from the DCO-rate ref_watch) moves any state from BAND_SEARCH on to HOLD, where the
codes hold; once it is cleared through STATUS the loop re-enters ACQUIRE with band and integrator
kept if CAL_VALID is set, else BAND_SEARCH.

Drift in TRACK (R36): the ring follows temperature and VDDA, and its LSB follows temperature too
(the model's held-code decks at tt read 0.84 to 1.43 times the 27 °C LSB over -40 to 125 °C), so
both the band step in fine codes and the loop gain must be measured where and when they are used.
band_step does it with probes: for one CKR cycle the codes on the pins move, and the phase error
read four edges later, less the trend of the four edges before, gives the frequency the probe
added. Probes are 32 cycles apart, so that the loop's answer to the last has died down; the
loop's own answer to a probe comes five edges after it and stays out of the read.
- Gain: when FINE has held 8 or more codes away from the last gain burst for 64 cycles (and after
  every band step), 64 probes of FINE +-16 codes (alternating, turned back 8 codes before a rail)
  give the slide per code, and alpha = ALPHA_N*1024/S and rho = RHO_N*1024/S replace the
  calibration's gains (S: the probes' summed phase, Q8 sixths, averaged with the burst before it
  when both are in one band). No burst runs while FINE holds
  still, so a locked part at a constant temperature keeps the calibrated gains.
- Band step: when FINE has held at 224 or above (31 or below) for 64 cycles, 32 probes put the
  next band up (down) on the pins with FINE moved down (up) by the step's integer part; their
  phase, scaled by S, corrects the step, and up to three rounds run until a round moves it by
  less than 2 codes (after a third round the step is the mean of the last two). The integrator then takes the step (pi_filter's `step`, in place of that
  cycle's integral term), and BAND follows one edge later, on the edge where FINE moves. The
  first probes of a direction use `STEP_GUESS` (76 codes), later ones the last measured step.
- The band offset and the tracked gains are kept through ACQUIRE, TRACK and HOLD, and cleared by
  any other state (a new band search calibrates again).
A probe moves the phase by up to ~0.1 UI; an error of 1 MHz in a step gives ~0.15-0.2 UI and 2 MHz
sets LOSS, as does BAND one cycle apart from FINE (model bench, band step cases). The band bank's
memory (R33) is not in the model: a probe toggles the band units for one cycle.

Clock gates: registers that stand still in TRACK sit behind `clock_gate` (the kit's dlclkp in
synthesis). Each gate is enabled on every edge where its registers could change, and on a few more,
so the outputs are those of free-running flops cycle for cycle. The enables are listed below.

| block | registers | enabled while |
|---|---|---|
| gain_cal, udiv | calibration, dividers | a calibration or a division runs, and the edge after it |
| phase_detector | threshold scan; the calibration's copies | inv_n6 moved or a scan runs; a calibration runs |
| band_search | all | BAND_SEARCH, and the edge back to IDLE |
| band_step | probes, sums, divider operands, steps, offset, gains | out of IDLE, a start condition, the entry to TRACK, an offset or gain to clear outside ACQUIRE, TRACK and HOLD, or a pulse to clear |
| band_step | persistence counters, band, band_on | a counter not at zero, FINE beyond a threshold or moved in TRACK, a band or track change |
| regs | control registers, read data | an access |
| sequencer | SETTLE and ACQUIRE counters | SETTLE, ACQUIRE, or a counter not at zero |
| pi_filter | copies of alpha and rho | alpha or rho moved |
| lock_detect | all | anything but a held LOCKED with a clean window, or a stop already cleared |

The REQ synchroniser, ACK, the one-cycle pulses, the sticky LOSS and ERR flags and the CLR count
stay on CKR, because LOSS is one pulse on the edge that leaves TRACK and REQ must be seen while
locked. In IDLE band_step's slot counters and sums and band_search's last R_V go stale instead of
zero; the edge that starts the next burst, step or search clears or reloads them before any read.

REF_LOST passes two flops on CKR before the sequencer, STATUS and the filter. FREF returning after
about 64 T_V puts its rise within a CKR edge's capture window (the watchdog sets 64.8-65.9 T_V
after the last CKR), and TRACK (101) to HOLD (110) moves two state bits. The filter holds from the
synchroniser's output, one cycle ahead of HOLD: the first edge back reaches the integrator at the
fourth CKR after it, so a REF_LOST that rises up to two CKR cycles after FREF's return (the
watchdog's 72 T_V limit at 0.6 GHz) still keeps that edge's phase error out. The raw signal gates
LOCK alone, because LOCK must fall while CKR is stopped: LOCK = LOCKED and not REF_LOST, the only
output not from a register.

The TDC window: `tdc_force` holds the DCO-rate tdc_window block open outside TRACK (the band
search and the alignment read the TDC every cycle), and `tdc_win` = FCW − 3 is its count of CKVD
edges after CKR; both are registers, one CKR cycle after the state.

Units: phase in sixths of a DCO period with 8 fraction bits (1 UI = 1536); filter in fine LSBs
with 16 fraction bits. State codes: 0 RESET, 1 SETTLE, 2 BAND_SEARCH, 3 CAL, 4 ACQUIRE, 5 TRACK.

Parameters (defaults: the blocks measured at tt; f_R = 100 MHz). INV_N6, ALPHA and RHO are the
gains used until a calibration succeeds; the phase detector takes 1024/N6 at run time (Q10, from
gain_cal, 4*INV_N6 until then). `FCW_RST` 8, the FCW register after reset; `BAND_MIN` 0, the band
floor (band 0 reaches 0.559 GHz at ff_cold on the schematic, dco bench);
`NT` 32; `INV_N6` 23 = round(256/11.27), N6 at 0.8 GHz (model bench's TDC deck, tt);
`TDC_OFS` 1520 (taps Q8, 5.94; the TDC's first tap sits 4.86-6.19 steps before the sampler's boundary over the corners and FCW 6-8, model bench's TDC deck at the lock band, CI run of commit 3fec720); `ALPHA` 1318 (Q8, 5.150
LSB/sixth), `RHO` 497 (Q12, 0.1214), `KCNT` 328 (Q4, 20.49 LSB/count), all for K_DCO = 0.305
MHz/LSB (dco bench, tt, 800 MHz); `CINT` c_int(BINL) = {2,2,1,1,1,1} for BINL 5..0;
`SEL_MARGIN` 64 (1/4 sixth); `PIPE` 1.

TDC offset: the TDC's flops are clocked about six steps later than the sampler's, so a FREF on
the SEL edge as the sampler sees it reads OFS = TDC_OFS/256 taps. OFS is not calibrated: 5.94
lies within the measured 4.86 (ss, -40 C) to 6.19 (ss_hot) (CI run of commit 3fec720; 5.18 to 6.49
in the development runs that chose it), and keeps the rtl bench's ss_hot case
(T2) a quarter sixth from the SEL edge, which the middle of that span (5.84) did not. The detector
works in the sampler's frame (the true one): fraction t = (code + 1/2 - OFS)*INV_N6 (may be negative: FREF just before the SEL
edge), used by the phase error, the agreement with BINL, the predictor and the ACQUIRE
alignment. At lock FREF sits mid-sixth 0 and the code reads N6/2 + OFS (~11.6 at tt, 0.8 GHz).
A miss is still code 0 or NT.

Pairing: the counter captures R_V at CKR's rising edge and the logic takes RV at the falling
edge after it, so at CKR n the logic reads R_V of edge n-1, while THERM, BIN and BINL are edge n's
(sampler and TDC at FREF', 1-2 T_V before CKR). The phase detector holds edge n-1's fraction, SEL
(BIN on a miss) and BINL one cycle and pairs them with that R_V; the band search's count (R_V -
c_int(BINL)) and the alignment on entry to ACQUIRE pair the same way. SEL's prediction uses edge n
directly. RV moves 0.11-1.01 ns after CKR rises (counter bench, RV0 at ff_cold to RV5 at ss_hot),
so a rising-edge capture behind the clock tree would race it. CKR's high and low times are FREF's
5 ns less up to 0.78 and 0.91 T_V (benches/retimer/ckr_high.sp), at least 2.7 and 2.3 ns at the
slowest band's 2.9 ns, so the falling edge sees RV settled. No arithmetic sits in CKR's low time
(flow/timing.sdc times both halves): R_V passes from the falling-edge register into the first
stage unchanged, the phase error's R_V terms are formed in the second, and for the band search's
count R_V - c_int(BINL) the fall also takes R_V - 1 and R_V - 2, which c_int selects at the rise.

Timing of one FREF edge n: SEL for edge n+1 at CKR n; R_V of edge n read at CKR n+1; phi_e of
edge n after CKR n+2; its products alpha*phi and rho*phi registered at CKR n+3, FINE at CKR n+4
(PIPE = 1), first moving the phase at FREF n+5: 4 CKR cycles from edge to FINE (PIPE = 0: 3), the
integral path one more. THERM, BIN and BINL are registered as they arrive (they settle only 1-2 T_V
before CKR); SEL for the next edge is formed from those registers within the cycle by thresholds
on the thermometer (rescanned when inv_n6 moves) and must settle before the TDC window opens,
(FCW - 3) T_V after CKR. On entry to ACQUIRE the integrator is preset at the
CAL edge; R_R is aligned at the next from the edge that entered CAL (its R_V read then), and
phi_e is used from the edge after that.
`phi_e` on the port is saturated to 16 bits (+-128 sixths); inside it is 18 bits, +-192 sixths.

Build:
- bench: `benches/rtl/run.sh [build dir]` (Verilator, assertions on; prints `failures = N` last).
  Model: the counter's capture reaches RV 1 ns after CKR rises (loop_model RV_PS), and the logic
  takes it at the falling edge; NT 32, step 18.5 ps, offset 5.68 taps, K 0.305 MHz/LSB at 0.8 GHz
  scaling as f^2, at FCW 6, 7, 8 (the default INV_N6 17, 20, 23 for each frequency's N6, which the
  calibration then measures); fcw8ss: step 23.5 ps, offset 6.49 taps (model bench's TDC deck, ss_hot).
  Tests T1-T18 are listed at the head of benches/rtl/loop_case.sv (lock, R1-R3, R6, R20, R37, R38, review
  cases 1-3, FCW change, illegal FCW, a calibration that cannot succeed, LOSS, a band step in
  TRACK); then the reset test
  (benches/rtl/tb_reset.sv, Icarus: no unknown output in reset or in 200 cycles after it).
  gain_cal's own bench: `benches/gaincal/run.sh` (R4's forced residuals and slides). R1 also checks FREF >= 100
  ps from every ring edge in the sampler's frame; this misses at FCW 7 and 8 (T_V/12 is 119 and
  104 ps, FREF's locked wander is ~6-7 ps rms) and in fcw8ss: listed misses, see the bench output.
  `RTL_BENCH_FLAGS=+define+DUT_TDC_OFS=0` runs the logic without the offset correction (fault).
- synthesis check: `yosys -p 'read_slang rtl/*.sv --top adpll_logic; synth -top adpll_logic'`
- Icarus for d_cosim: `iverilog -g2012 -P logic_cosim.NT=32 -o build/logic.vvp rtl/*.sv benches/common/logic_cosim.v`

Assertions (immediate, `ifndef SYNTHESIS`; read_slang defines SYNTHESIS): sel in 0..5, phi_e in
(-192, 192] sixths, eps agreed with BINL, TDC decode one-hot, FINE clamp, integrator within
+-128 LSB, band stable outside BAND_SEARCH, legal state; at elaboration, that NT, INV_N6 and
TDC_OFS keep the tap lookups within their widths.
