# Design failures

One note a failure met while designing: what failed, its cause, and the fix. Newest last within
each block.

## Logic (rtl/)

**Predictions missed at sixth boundaries (predictor margin).** With SEL = floor(ε) the prediction
missed whenever FREF sat within noise of a sixth boundary: in the rtl bench's open-loop slide (R2)
67 to 130 missed predictions a run, errors up to 13 TDC steps, 4 failures, in both directions.
Cause: the selected edge could fall after FREF by a noise-sized amount. Fix: SEL = floor(ε − 1/4
sixth), so FREF always lies at least a quarter sixth after the SEL edge; at lock SEL stays 0.

**Lock half a tap late.** With the TDC code quantised by floor, the loop locked half a tap after
mid-sixth: 92 ps from the next edge at 25 ps steps, short of R1's 100 ps. Fix: the fraction is
taken at the middle of the tap, ε = SEL + (code + ½)/N̂6.

**Logic too slow for its period.** The first, unpipelined phase detector took 10 ns at tt on
sky130hd (a 16-deep priority chain in the TDC decode), against the 5.5 ns that R5 sets. Fix so
far: two phase-detector stages and a filter register (PIPE = 1); 6.1 ns at tt and 12.7 ns in the
slow library remain (see signoff/pending, `flow`).

## Sampler and predictor (blocks/predictor.spice)

**Sampler saw FREF ~90 ps later than the TDC.** The first replica on P0..P5 matched only the SEL
mux, while CKVP also passes the TDC's input inverter and first line stage before the flops
compare. Fix: each replica carries the mux path and the TDC's input shape.

## TDC (blocks/tdc.spice)

**Polarity reversed.** Three inversions from CKVP to the first tap reversed the thermometer's
sense. Fix: two (input driver and first line stage).

**Rise/fall imbalance.** 2/4 µm line stages gave DNL 0.58 LSB (rising edges 1.8 times slower).
Fix: P/N = 3.

**Half-step flops too slow.** Flops comparing a tap with VREF = VDD/2, for half-stage steps, took
~0.6 ns to resolve with the tap at 0 V (only the VREF side draws current), so the CKVP edge
reached the tap first and the flop read 1 early; the flop sweep failed. Cause: one input of the
sense stage near ground. Fix: see the TDC's later notes.

## Benches

**Lost figures in multi-run decks.** Each `tran` in a control section opens a new plot, and
vectors of the earlier plot are gone. Fix: print after each run and carry values in variables.

## Frame of the sampler, retimer and counter (blocks/predictor.spice, retimer.spice, counter.spice)

**Retimer and sampler ~350 ps apart.** The sampler saw the phases through the SEL-mux replica and
the TDC's input (~378 ps) against FREFD (~300 ps); the retimer sampled FREFD with CKV behind a
single TG (~25 ps). The two frames differed by ~0.28 UI at 0.8 GHz, more than the retimer's T_V/6
margin, so its safe-edge choice could sample the edge FREF sits on, and c_int(BINL) broke when
bins changed. A first fix (the predictor's path on the retimer's and counter's clocks) was judged
with an ideal sampler and showed errors at the bin 3→4 change that came from the bench. Fix: the
predictor outputs its own replica-delayed P0/P3 as CKVD/CKVBD, which clock the retimer and the
counter, and the retimer delays FREFD by copies of the sampler's clock buffer. Frame bench
(benches/frame/frame.sp), tt: frame_errors 0 at 0.6, 0.8 and 1.2 GHz; c_int {1,1,1,1,2,2};
retimer margin 299 / 203 / 133 ps.

**dffr comes out of reset with Q = 1 when reset is released while CK is high.** The master's reset
sets the state opposite to the one the slave needs for Q = 0. The counter only uses differences,
so the loop is unaffected, but the leaf does not do what it claims. Not fixed yet (signoff/pending,
dffr_reset): reset the master to the slave-consistent state.

## Digital leaves and DCO-rate blocks (xschem/*.sch, counter, div2, outbuf)

**Counter slower than planned.** 1.6 GHz at tt and 1.2 at ss_hot: clk→Q0 ~280 ps under a fan-out
of 5, from a weak slave NOR in dffr. Fix: NOR nfet 0.65→1.0 µm, pfet 2.0→3.0 µm, QB inverter
0.65/1.3→1.0/2.0 µm: 1.8 / 1.4 / 2.4 GHz.

**Divider read slow.** The symmetric divider started at its metastable DC point (I = IB). Fix: an
`.ic` in every deck that holds it.

**Output buffer margin.** An x10 last stage rose in 146 ps at ss_hot against 150; x12 gives 127 ps.

## DCO (blocks/dco.spice)

**Corner spread too wide with light starving.** With 14 µm² tails and more current the ring was
held back by the tails' voltage drop, not their current, and r came out 1.8–1.9. Fix: the tails set
the current (28/56 µm², 20× the bias), and the bias gives more current when hot: r = 1.36. Cost:
tail flicker now reaches the frequency directly; phase noise is not measured yet.

**Small-swing mode.** At L = 0.15 µm the starved ring fell into a small-swing mode in which the
phase buffers stopped switching. Fix: L = 0.2 µm in the ring inverters.

**Complement phases early.** A transmission-gate splitter put the complement phases ~100 ps early.
Fix: a true path of two inverters and a complement path of three, sized to equal delay.

**Open:** CKV duty 0.44–0.48 (a duty-correcting CKV stage is needed, R7); fine DNL ~1.2 LSB at
ss_hot and ff_cold (bits built from unlike units); fine range ÷ band step 1.45 at ss_hot (target 1.5).

## The whole loop (benches/loop, blocks/adpll.spice)

**Joined netlist lost a subcircuit.** Each cell netlist carries its leaves, so the joined netlist
repeats inv, dffr, senseff and others; ngspice 45 warned "redefinition of .subckt, ignored" and then
lost tdc_cc, a later, different subcircuit ("unknown subckt"). Fix: the loop bench writes the
joined netlist with each subcircuit once (benches/loop/loop.py, dedupe_netlist), and stops on a
repeated name with a different body.

**The transistor loop is too slow to lock in a run (R8).** The whole deck has 2200 transistors.
Attempts, each a 20 ns probe of the deck from reset at tt on a loaded machine: (1) as built, sparse
solver: 2688 points (168 a DCO cycle) in 170 s of analysis; (2) KLU: 1.3× faster; (3) KLU with
reltol 3e-3, trtol 10, chgtol 1e-14: 1766 points in 128 s (1.5× fewer points), ~8 s a cycle. The
loop bench's 200 ns slice (KLU, default tolerances; commit 6af0e54, signoff sim, three corners
side by side with other runs) then gave 13.0 / 10.7 / 15.8 s a cycle at tt / ss_hot / ff_cold:
reset to LOCK (~3 µs) needs ~7–10 h on one thread, ~10× more than the hour the issue allows.
Cause: 938 transistors in the half-step TDC, 414 in the counter with static flops, 368 in the
predictor's replicas, all evaluated at every point, and edges in the TDC line every cycle. Next:
TDC_EN gating of the line (R8), fewer taps, TSPC flops in the counter and capture registers,
fewer counter bits, and a shorter SETTLE and band search.

## Behavioural loop and d_cosim (benches/behavioural, benches/common)

**The logic read R_V one CKR cycle late.** The counter captures at CKR's rising edge, the same edge
at which the logic samples rv, so rv at edge k was the count of edge k−1, while BINL and ε were of
edge k: a 1 UI error at each BINL 3↔4 crossing (R2 slide: 10 bad cycles each way; the raw block
outputs, paired right, had none). Fix: the logic pairs rv with the BINL, ε and miss of the edge
it belongs to (rtl/phase_detector.sv, band_search.sv).

**d_cosim vectors over 32 bits are corrupted** by ngspice 45's Icarus shim (the upper word lands on
bits 31..0). Fix: the wrapper takes THERM as two vectors of at most 32 bits.

**XSPICE delays.** Digital models add rise/fall delays (1 ns by default, also in d_dff) to their
other delays, and a delay under 1 ps silently becomes 1 ns. Fix: every model sets all its delays,
at least 1 ps.

**d_osc edges ±3 ps off.** Fix: the DCO stand-in is the analog `square` at 6f into a Johnson counter.

**Case-insensitive names.** A digital node `in` was the port `IN`. Fix: digital nodes take a `d` prefix.

**TDC stand-in without the block's offset.** The logic subtracts the TDC block's 85 ps offset
(4.67 taps), but the behavioural TDC had none, so the behavioural loop locked FREF ~8 ps before
P1 and BIN flipped 0/1 every cycle. Fix: the stand-in has the block's tt step (18.2 ps) and offset,
and the R1 code window includes the offset.

**DCO swapped in alone did not oscillate.** The bias stand-in held VBN at 0.55 V and VBP at
VDD − 0.65 V, which nearly turns the DCO's tails off; node A stayed within 6 mV of 0 V. Fix: the
stand-in now holds the bias block's tt levels (VBN 0.92 V, VBP VDD − 1.41 V); the swap was run with
the bias block itself (docs/swaps.md: bias + dco locks in 2.98 µs).

**Retimer swapped in without CKVD.** The behavioural deck still clocks the retimer from the
stand-in's undelayed CKV, while the block now expects the predictor's CKVD/CKVBD and delays FREFD
to match; before lock 52 of 143 cycles paired R_V with the wrong c_int (±1 UI, undone the next
cycle). It locked (3.05 µs) because FREF sits mid bin 0 at lock. A fault of the test set-up, not
of the block. Not fixed yet: the predictor stand-in needs CKVD/CKVBD and the deck the top's wiring
(signoff/pending, transistor_swaps).

## Cost of the transistor loop (issue 6, part 0: lighter blocks)

**TSPC counter stage lost its state by charge sharing.** With the clock pfet next to VDD and the
data pfet next to node a, a falling S while CK was high shared n1's charge onto a (about 0.6 V),
b leaked away and S flipped back: the count jumped from 21 to 38 at tt (counter bench). Fix: the
data pfet next to the rail and the clock pfet at a (xschem/cnt_tff.sch).

**Ripple counter read at one CKR instant.** The six-stage ripple takes about 850 ps at tt, longer
than half a DCO period plus the CKR delay at the top band, so the upper bits were read wrong
(count_fmax 1.2 GHz at tt). Fix: the bits are captured in pairs, from CKR taps two slow inverters
apart (blocks/counter.spice): 2.4 / 1.8 / ≥ 2.6 GHz at tt / ss_hot / ff_cold.

**Capture tap's CKB ahead of CK.** CKB taken from the first slow inverter closed the C2MOS master
early for a rising bit (bit 3 read wrong at 1.4 GHz). Fix: CKB is the tap's CK through one fast
inverter.

**Counter bench read the last capture too early at ss_hot.** The read at a fixed 72.9 periods came
before the slow taps updated. Fix: read at the capture plus 2.9 periods, run to 76.

**Retimer bench placed FREF wrongly at 0.45 and 1.38 GHz.** A period of 10 ns + T_V/24 assumes 10
ns is a whole number of DCO periods. Fix: period = (round(10 ns / T_V) + step/24) T_V.

**Retimer bench's ideal sampler used the tt frame delay.** At ss_hot the frame delay is 387 ps, not
285, and one cycle near the bin 1|2 border got the wrong c_int. Fix: the bench measures FREFD to
the sampler's clock at the corner first.

**Frame bench read BIN = 1 in every cycle.** The new sampler clears BIN while FREFD is low, and the
bench read it just before the next FREF. Fix: read while FREFD is high.

**TDC window sampled CKR on the edge that launches it.** Sampling CKR on the CKVD fall, three
inverters late, raced the retimer's own launch on that fall, so the window never cleared. Fix:
CKR is sampled on CKVD rises, half a period from its change (blocks/tdcwin.spice).

**TDC window stuck open at ss_hot, 1.2 GHz.** The start-of-count flop caught a late CKR while the
counter flops missed it, and the counter flops' 0.65 µm pull-downs were too weak under the select
mux's load. Fix: 1.3 µm pull-downs, an inverter on every counter output, and the start flop's copy
of CKR delayed past the clear, so a late CKR moves every flop to the next rise together.

**TDC window opened a period late at ss_hot, 1.25 GHz.** The path from the clock through the
select mux to the output latch was longer than CKVD's low phase. Fix: the select moved ahead of
the last counter flop, into a whole-period path.

**Sampler's BIN moves on early at the boundaries of sixths 3, 4 and 5 (open).** With three
replicas (each giving P_k and its complement), those boundaries come from the falling edges of
P0 to P2, and the mux path's fall crosses about 42 ps sooner than its rise at tt, while the TDC
measures rising CKVP edges only: BIN moves on up to about 55 ps early there (predictor bench:
3 errors of 12 boundaries at FREF ±13 ps, every corner, 0.6 and 0.8 GHz). At lock FREF sits
mid-sixth (≥ 100 ps from every edge), so the loop is not affected there. Fix not done: a
rise/fall-balanced gate in the mux path and the replicas (listed in signoff/pending).

**The first predictor bench never checked BIN.** `let x = (a > b)` is an output redirect in
ngspice's control language, so the old bench's `bin_errors = 0` measured nothing. Fix: the bench
compares with `gt`.

**Sampler decisions slow at ss_hot.** Near a boundary many decisions take over 0.6 ns after FREFD.
The retimer reads BIN through latches that are transparent while FREFD is high, and the logic
reads it at CKR, so the later decision is taken in time; the retimer bench now feeds BIN at the
slowest decision time.

**TDC sense outputs floated.** Without its latch, the new 10-MOS sense stage left its outputs
floating at 0.2 to 0.8 V when the line's edge passed just after FREFD, because the low side floats
once the line cuts its input pair off. Fix: a minimum-size keeper pair from Q/QB to the tail
(xschem/tdc_sense.sch).

**TDC lines skewed once the keeper pairs were gone.** Line Abar lags line A by about 5 ps out of
tdc_split, so the comparisons on Abar shifted and DNL rose to 0.27 to 0.31 LSB. Fix: 2.5 fF more
on da: 0.17 to 0.19 LSB (tdc bench, three corners).

**TDC span short at ff_cold.** With 3/7.5 µm stages and no keeper pairs the ff_cold step was 13.0
ps, a 417 ps span with 32 taps. Fix: 2/5 µm stages: 14.1 ps, 452 ps.

**TDC sense clock slow at ss_hot.** With the clock chain at m=2 and m=12 the outputs across the
array were only at 1.27 / 0.45 V at FREFD + 0.4 ns. Fix: m=4 and m=24.

**TDC bench compare never evaluated.** `!=` is not an operator of ngspice's control language, so
the window check never compared. Fix: `<>`.

**Repeated leaves broke multi-cell decks.** signoff joins the cells' netlists, and each carries
its leaves, so a deck with two cells that share a leaf (predictor and outbuf share `inv`) repeats a
subcircuit; ngspice 45 ignores the repeat and then breaks the next subcircuit ("Too few
parameters", "unknown subckt"). Fix for the dco bench: outbuf is written as devices, so the
dco bench's cells share no leaf. The loop bench writes its deck with each subcircuit once. The
block benches that join cells sharing `inv`, `nand2` or `nor2` (frame: predictor, retimer,
counter) still fail under `signoff sim` and were run on a de-duplicated copy (signoff/pending,
shared_leaves).

**Fine DNL over its budget (closed by the array of one varactor length, below).** The loaded dco bench sweeps every carry of the fine code:
DNL 0.94 / 2.05 / 1.75 LSB at tt / ss_hot / ff_cold (7→8, 15→16 and 31→32 non-monotonic at
ss_hot), against 0.5. Cause: bits 3 to 7 are single varactors of other lengths (L 0.15, 0.3,
0.6), matched to the LSB pairs at tt in band 19 only, which do not track the pairs over corners
and bands (the earlier bench looked at codes 120 to 136 only). Fix not done: every bit from the
dco_fine_unit pair with m=, spread over the three ring nodes (signoff/pending, fine_dnl).

**DCO bench frequency moved 3-4% with the start kick.** The ring's start-up pulled the bias, which
took about 100 ns to recover. Fix: the bench holds VBN and VBP at their operating point while the
ring starts, then releases them slowly; each code settles to about 0.1% in 8 ns.

**dffr's reset state (closed by removal).** dffr came out of reset with Q = 1 when reset was
released while its clock was high. The counter and the retimer now use their own TSPC and C2MOS
flops (cnt_*, ret_*), so no block uses dffr, and the leaf was removed with the other unused
leaves (senseff, tg, xor2).

**Tuning read a few percent off after the ring's start (loop bench).** The first tuning of the
loop bench measured each code 6 to 16 ns after the ring started from its initial condition. The
start kicks the bias through the tails' gate capacitance, and VBN and VBP take about 100 ns to
settle: the frequency fell from 819 MHz at 5 ns to 757 MHz from 80 ns on (ff_cold), and at tt
the first preset was about 2% fast, so the phase slid a sixth a reference cycle in the phase run.
An `.ic` on VBN and VBP alone left 3.6% at tt, because the kick still comes. Fix: a 120 ns run
of the tuning deck gives the bias's running mean; every later start holds VBN and VBP there with
a 0.1 S conductance that decays from 2 ns (0.4 ns time constant), and the short tuning runs are
scaled by the ratio of the settled to the held frequency at one code (−0.16% tt, −0.33% ff_cold).

**Whole deck's DCO away from the tuning deck at the same code.** With the bias started at its
running mean, the whole transistor deck ran +0.70 / −0.49 / +0.50% away from the tuning deck's
frequency at the preset code (tt / ss_hot / ff_cold; loop bench, CI run of commit 6cd0a7e). Most
of it was device bypass (next note): the whole deck ran with `.options bypass=1`, the tuning deck
without. With bypass off in every deck, the whole deck at tt still runs ~0.7% below the tuning deck
at the same code (794.5 against 799.8 MHz at FINE 166 with FREF low; loop bench development run),
and in TRACK the loop's own phase errors put the preset ~20 LSB up; the part of the IP that slows
the ring was not isolated. Fix: the preset is moved by the frequency error that the phase errors of
a 14-cycle run in TRACK show (loop.frequency_error), so it is taken in the loop's own conditions.

**Device bypass made the ring drift with the time step (the tt lock run's drift).** ngspice's
`.options bypass=1` skips a device's evaluation while its terminal voltages move little. On the
slow bias nodes that let VBN and VBP creep by a pattern set by the time steps, so the whole deck's
DCO at a fixed code (FINE 147, band 19, tt, logic outputs held, 120 ns from the bias's running
mean) ran 799, 812, 815 and 832 MHz at maximum steps of 25, 10, 5 and 2.5 ps, still rising at
120 ns; with bypass off it ran 792.3 and 793.1 MHz at 25 and 10 ps, flat from 10 ns (development
decks on the CI run's tt netlist). In the co-simulated lock run the logic's events shorten the
steps, so the DCO sped up by ~1.5% after the preset was taken, and the loop followed it down from
FINE 147 to 126 (the measured DCO frequency was 800.0 MHz there while the phase error sat at
−0.34 UI). Bias bypass capacitors (1.8 pF MIM on VBN and VBP) only slowed the creep. Fix: bypass
off in the loop bench's decks (the tuning deck never had it). The 11% that bypass saves on the
whole loop (Known on these machines, ngspice 45) is not worth a wrong bias here.

**TDC reads a miss in every cycle at ss_hot in the whole transistor deck.** In the ss_hot
phase run (loop bench, CI run of commit 6cd0a7e) the TDC read code 32 (all taps passed, a miss)
in every cycle once SEL was 1, with BIN = 1, so the predictor's fallback (SEL = BIN on a miss)
never left it and no run started in lock. Cause (the same deck rerun with the mux nodes saved,
development run): the complement phase P1 (node B through three inverters, the middle one at L 0.3
driving the CKVB stage's dummy) is high ~925 ps of the 1250 ps period at ss_hot (74%) and its low
pulse stops at ~0.23 V, while P0 is high ~475 ps (38%). Through the SEL mux's three transmission
gates the low pulse reaches the TDC_EN gate only as a dip to 0.8-1.0 V, so CKVP stays high. At tt
the same path works, and bypass off changes nothing. Fix (development, not yet in the blocks):
phase buffers whose first stages switch at the ring node's midpoint (1.2/0.8 um), a complement
middle stage at L 0.15, 8/3.3 um output stages and a cross-coupled pair on each P_k, P_k+3 gave
48.7-51.2% duty on every phase at tt, ss_hot and ff_cold with the predictor's mux on and the TDC
on CKVP, and msel swinging to within 4% of each rail; fmin, fmax and overlap stayed met at tt and
ss_hot. It raised the DCO's power from 1.65 to 2.36 mW at tt, over the 2 mW budget. The redraw in
the blocks (commit of this note) keeps those first stages and pairs but sizes each output stage to
its own load (5.6/2.3 um on P0-P2, P4, P5 and 3.6/1.5 um on P3, pairs 2.0-2.8 um, CKV and CKVB
stages 2.0/0.85 um). Development duty deck, bands 19 / 23 / 14 at FINE 128: duty 49.4-50.2 /
49.8-51.3 / 48.2-51.1% at tt / ss_hot / ff_cold, msel within 2.4% of ground and 91.2% of VDD or
better; dco bench: fmin 0.565 / 0.569 / 0.561 GHz, fmax 0.856 / 0.876 / 0.875 GHz, overlap 28.6 /
26.3 / 33.2 MHz, DCO power 1.88 / 1.74 / 2.05 mW. The duty deck did not start (time step too
small at t = 0) for SEL 5 at tt and ss_hot and SEL 0 at ff_cold (signoff/pending: phase_duty).

**Settling deck slower than the whole transistor deck.** The settling run's deck (the fitted
stand-ins for the oscillator, counter and divider; TDC, predictor, retimer and window as
transistors, 832 MOS instances) ran at about 16 s a DCO cycle in CI's company (loop bench, commit
e9b65f6), twice the whole deck's 7.7 s in the same run: the stand-in's 6f oscillator and its
phase outputs put ngspice breakpoints at every sixth of a period. At that cost the 832-cycle
settling run does not fit CI, so CI leaves it out (make loop-settle; signoff/pending loop_lock).
Fix: the DCO stand-in is a phase integrator (a 1 F node charged by the frequency) whose outputs are
smooth steps of the phase, and the counter and divider stand-ins are master-slave pairs on 1 aF
nodes, with no events at all. The settling deck then cost 4.37 s a DCO cycle at tt and locked in
0.833 µs (832 cycles, development run through a serial copy of main.py's path); the old counter
and divider alone cost ~1.9 s a cycle. The rest of its ~150 points a cycle come from the
transistor blocks switching on the six phase edges. At that cost the settling runs still do not
fit CI beside the tt lock run (signoff/pending: loop_lock).

**The tt lock run does not hold lock (open; four recorded attempts).** Row loop_lock_tt, loop
bench, tt, FCW 8:
1. Preset from the tuning deck alone (commit e1803e3, development run): the preset ran ~2% fast
   in the whole deck, and the phase slid about a sixth a reference cycle in the phase run.
2. Bias held at its running mean through the ring's start (commit c54b4f6, development run): the
   whole deck still ran +0.70 / −0.49 / +0.50% away from the tuning deck at tt / ss_hot / ff_cold.
3. The whole deck's own frequency from 15 to 40 ns moves the preset, FREF from 40 ns (CI run of
   commit 6cd0a7e): the run starts at 0.13 UI for 0.1, then the phase error runs to −0.43 UI by
   240 ns while FINE falls from 147 to 123, and is back within 0.15 UI only from 0.8 µs. Cause:
   device bypass (note above), which let the DCO speed up by ~1.5% once the logic's events
   shortened the time steps.
4. Device bypass off in every deck, and the preset moved by the frequency error that a 14-cycle
   run in TRACK shows (development run of commit 2d61580, `make loop`): the tuning's code 166.8
   moved to 186.4 (−0.74%); the run starts at 0.075 UI for 0.1, and the phase error stays within
   ±0.04 UI from 150 to 230 ns with FINE at 186-189. Then the DCO runs fast and keeps speeding up:
   under a constant SEL the TDC code climbs ~1.2 taps a reference cycle while FINE falls from 188
   to 180, and the phase error reaches −0.2 UI by 300 ns, so LOCK's 64 cycles under 1/16 UI no
   longer fit in the run. The frequency run shows the same creep, about +1 MHz per 100 ns at
   the codes the loop set.
Cause, from development decks of the whole tt deck with the logic's outputs held (FINE 186,
bypass off, FREF running, window in TRACK's timing): the bias is flat over 500 ns (VBN 0.918-0.919
V, VBP 0.391-0.392 V), but the DCO's frequency swings between 803.1 and 805.5 MHz with a period of
~240 ns, the time the free ring takes to slide one UI against FREF at its 4 MHz offset, and it runs
~2 MHz slower with SEL 5 than with SEL 0. So the ring is pulled by the reference-rate disturbance
(the TDC window's burst, CKR's flops and the logic's charge through the package, whose 1 nH and
36 pF ring near 840 MHz) by about ±1.2 MHz with the phase at which it lands, a slope of up to
~7.5 MHz a UI against the loop's proportional gain of ~9.4 MHz a UI, and the selected mux path moves it again at every
change of SEL. In lock the phase sits still, so the pulling is a frequency offset that changes as
the phase wanders, and the loop follows it slowly. The same held deck with ideal supplies (no
package) ran 807.6-807.9 MHz over 300 ns, flat within ±0.15 MHz; with a 144 pF MIM branch behind
2 ohm added on VDD to damp the resonance it ran 804.1-805.4 MHz, half the swing. Next: damp or
move the supply resonance (more
on-chip decap, or a series resistor in part of it), filter the ring's and the bias's supply from
the rest, and give every phase the same mux load (signoff/pending: supply_resonance, phase_loads).

**On-chip decap 1/20 of its value.** The top's decaps
were written `sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=20`. The kit's MIM subcircuit uses `mult`
only in its mismatch term, so each line was one 30 x 30 um plate: 1.8 pF on VDD and 0.9 pF on
VDDO, not 36 and 18 pF (an AC check of both forms: 1.82 pF with mult=20, 36.4 pF with m=20). With
almost no decap the package fed every reference-rate current step to the ring. Held-logic
development decks of the tt deck (FINE 186, FREF running, 300 ns, frequency in 20 ns windows from
50 ns) show it:

| VDD decap (as simulated)  | SEL | DCO (MHz)     | spread (MHz) |
|---------------------------|-----|---------------|--------------|
| 1.8 pF (mult=20)          | 0   | 803.1-805.5   | 2.4          |
| 1.8 pF (mult=20)          | 5   | 801.6-803.5   | 1.9          |
| 36 pF (m=20)              | 0   | 805.1-805.7   | 0.6          |
| 36 pF (m=20)              | 5   | 805.1-805.6   | 0.5          |
| 250 pF (m=139)            | 0   | 805.2-805.6   | 0.4          |
| 250 pF (m=139)            | 5   | 805.1-805.6   | 0.5          |
| ideal supplies            | 5   | 807.7-808.0   | 0.3          |

With the decap present, SEL no longer moves the frequency of the held deck, and what is left of
the spread is the slow settle that the ideal-supply deck shows too. The loop decks still show a
pull (fifth attempt of the tt lock run, below). Fix (commit ba8e245): the decaps take `m=`,
~200 pF on VDD (resonance near 250 MHz with the package's 2 nH, Q ~3) and ~100 pF on VDDO.

**The tt lock run does not hold lock: fifth attempt (open).** CI run of commit ba8e245 (decap by
`m=`, 200 pF on VDD): the frequency run moved the preset from 166.9 to 182.9; the lock run started
at 0.104 UI for 0.1, and its phase error went to −0.20 UI by 0.29 µs with FINE falling from 186 to
175, then crept back to −0.06 UI by 0.85 µs with FINE at 174-176. The loop bench itself timed out
at 110 minutes (development runs shared the machine), so CI printed no figure. Read from the
waveforms (CKVD against the FREF source's edges):
- the DCO's true phase stays within about ±0.08 UI from 0.25 µs on, so the loop holds the ring;
  the logic's phase error sits at −0.06 to −0.2 UI because the integrator is still carrying the
  preset's error, which the type-II loop removes with a time constant of about α/ρ = 42 reference
  cycles;
- the code at which the DCO runs at 800 MHz is ~183 in the step run at 0.1 µs and ~175.5 in the
  lock run from 0.3 µs, in the same deck (the same shift, 186.5 to 178.8 over 0.9 µs, is in the
  earlier `make loop` run). The bias, VDD − VSS and the band units' floating plates are flat in a
  development rerun of the lock deck (VBN 0.9191-0.9193 V over 40-260 ns) and in a held-logic deck
  over 600 ns (the off units' plates at 0.68-0.72 V mean). Frequencies over the same code differ
  by up to 3 MHz between decks whose FREF edges are placed differently, so the loop decks are
  still pulled with the phase at which the reference's events land; the mechanism with the logic
  running is not pinned down.
- the frequency run's estimate from the logic's phase errors (182.9) used the tuning's LSB of 0.30
  MHz, while the deck's own slope over 166-191 is 0.35 MHz a code.
Fix so far: the preset comes from a least-squares fit of every DCO edge of the frequency run
against the time and the code in force (loop.deck_code: 180.7 on the same run, rms 0.011
cycles). The remaining pull is open (signoff/pending: loop_lock_tt).

**Second CKR edge in the tt step run.** CI run of commit ba8e245, tt step run: at the 0.5 UI step
CKR rose at 142.66 ns, fell at 143.11 ns and rose again at 143.92 ns; the logic counted an extra
reference cycle, the phase error jumped by ~7 UI and FINE went to its rail (26 sign errors). The
step run's deck rerun with the retimer's and the sampler's nodes saved (development runs) shows
FREF landing at the P1 boundary: replica 1's sense stage hung at ~0.63 V for ~0.6 ns and resolved
only when its input moved a period later, so BIN moved ~1 ns after FREFD. The bin latches were
transparent for all of FREFD's high time, so the select followed, after path R's output had risen
and before path F's. Fix: the bin latches close at CKR's rise (retimer, XLE2 a NOR of FREFD and
CKR), so the select and BINL keep the bin of the path that made CKR. At the boundaries where the
select changes both paths are safe. Retimer bench after the change: 0 errors at tt and ss_hot
(0.45, 0.8 GHz and the top code, FREF slid and jumped), CKR 1.33-2.30 / 1.45-2.42 T_V after
FREFD at 0.8 GHz. The step deck was rerun only with an earlier form of the fix (a hold gate on
CKR, dropped for the latch change); that rerun did not reproduce the late decision (BIN settled
0.8 ns after FREFD), so the step deck has exercised neither form. The sense
stage's slow resolution itself is open (signoff/pending: sampler_meta).

**The tt lock run does not hold lock: sixth attempt, and the tt loop bench out of time (open).**
CI run of commit 0790e87 (phase buffers redrawn, bin latches closed at CKR, preset from the fit of
the frequency run's edges): the preset moved from the tuning's 92.2 to 101.0 (band 20); the lock
run started at 0.104 UI for 0.1, came to +0.02 UI at 0.2 µs with FINE 102-104, then drifted to
−0.06 to −0.12 UI with FINE at 94-98 from 0.3 to 0.87 µs and SEL 0 in place of SEL 5, as in the fifth
attempt. The tt loop bench did not finish in its 110 minutes: the frequency run took ~24 minutes
and the phase run ~8 beside the other corners' runs and the dco benches, and the lock run ran at
about 6.5 s a DCO cycle, so CI has no tt figure. The tt step run finished inside the bench and its
folder was evaluated afterwards with the bench's own checks (loop.count_check, loop.sign_check,
loop.spur_dbc): start +0.023 UI, 35 cycles count-checked and 15 sign-checked, none wrong, spur
−52.3 dBc, 7.1 s a DCO cycle. At ss_hot the phase run read +0.167 UI and the step run, FREF
delayed for it, started at +0.299 UI (no figures): the residual does not carry over between the
two runs there. Both the drift of the 800 MHz code after the loop closes and the run's cost are
open (signoff/pending: loop_lock_tt, loop_cost).

## One run a corner, and the ring's isolation (issue 13)

**Event-driven instances cost 2.4 times the time points.** The whole deck took 144 time points a
DCO cycle with the co-simulated logic against 61 with the logic's outputs as constant sources, and
one adc_bridge was enough to make the difference. Cause: once a deck has event-driven instances,
ngspice 45 overrides the truncation tolerance to trtol = 1 ("Override trtol to 7 for xspice 'A'
devices" is printed when the option below is set). A bias and DCO deck at one code (tt, 100 ns,
development run) took 4,122 time points and no rejected step, 7,029 points and 1,496 rejected
steps with one adc_bridge on a DC source, and 4,122 again with `.options xtrtol=7`; the frequency
moved by 0.04 MHz between the two tolerances. Fix: `xtrtol=7` in the loop bench's deck. The tt
run of commit 36aa9fc's bench then cost 1.5-2.0 s a DCO cycle with up to eight ngspice processes
on the machine (9-12 minutes for its 356 cycles).

**The ring heard the TDC window through the package (R31, R22).** The starved ring's tails work
in triode (the P tail's drain sits ~0.11 V under VDD), so the ring's frequency follows its supply
at ~0.9 MHz a mV (tt, a bias and DCO deck with separate sources, development run), and the bias
tracking VDD takes back only ~0.2 of it. The TDC line toggling every cycle with the window forced
draws ~0.75 mA more than in TRACK's timing, and through the shared 1 Ω of package that moved VDD by
0.8 mV. Held-code decks of the whole tt deck with the logic as constant sources, FORCE falling at
100 ns (development runs): 802.6-802.7 MHz forced and 803.4-803.6 MHz gated with the shared
supply; 806.14-806.16 MHz either way with ideal supplies; 805.29-805.31 and 805.28-805.38 MHz with
the DCO and bias on pins of their own. Fix: VDDA and VSSA for the bias and the DCO, with 100 pF of
their own (blocks/adpll.spice, commit 36aa9fc). `make pull` then read 0.18 / 0.59 / 0.40 MHz a
UI at tt / ss_hot / ff_cold (development run, blocks of commit d8f3683).

**CKVD's edges jump when SEL changes.** In the first pull runs the DCO's frequency, read from CKVD
cycle by cycle, showed ±2 MHz spikes at every change of SEL, in alternating sign, and the fitted
pull read 4.3 MHz a UI (tt, development run). Cause: CKVD is made from P0 and P3 through the
predictor's replicas, and the selected phase's mux load moves its timing by up to ~25 ps, which
the bench read as a one-cycle frequency step. Fix: the bench times the DCO on a ring node (node A
of the ring, read at the middle of its swing), which no buffer's load moves. The count check
still counts CKVD's edges, as the counter does.

**The alignment across FREF's move gave a 1 UI phase error.** The first one-run deck moved FREF
and aligned R_R at the same CKR edge: the phase error after the release read −1.000 UI and the
loop slewed for ~20 cycles. Cause: the alignment uses the capture of the edge before, which FREF
had not yet moved. Fix: the integrator takes the release code at one edge and R_R is aligned two
edges later, after the moved FREF's edge has been captured (logic_cosim ALIGN_AFTER).

**The release started the run 0.075 UI off.** The tt run started at +0.075 UI for 0: FINE takes
the integrator's release value one CKR edge after the logic loads it, so the held code's slide
(0.057 UI a cycle) lasted one reference cycle longer than release.py assumed. Fix: the slide is
projected to the CKR edge that FREF edge RELEASE_EDGE makes.

**KLU and the poly resistor's model.** With the new bias the tuning deck at ss_hot stopped on its
first time step with KLU (timestep too small at 40 ps); a 1 TΩ shunt on every node (rshunt) let
it run but settled the bias on a false point (VBN 0.03 V, an internal node at 430 kV), and the
default sparse solver ran. Fix: the loop bench's decks use the default solver.

**The bias's filter resistors stalled Newton.** With the sparse solver the ss_hot tuning deck
stopped at 140 ns (timestep too small). Cause: the filter resistors carry no DC current, and the
kit's xhigh_po model has a voltage coefficient in abs() of the resistor's own voltage, whose kink
sits at zero. Fix: high_po filter resistors (a linear model), 26 and 13 kΩ.

**The like-pair fine array was not monotonic in the loop's deck.** Bits 3 to 7 were rebuilt from
8-LSB and 16-LSB pairs of the LSB pair's length, each pair with its own drivers (commit 710f225).
The dco bench's carries 2^k−1 → 2^k and 255−2^k → 256−2^k read 0.40 / 0.51 / 0.52 LSB at tt /
ss_hot / ff_cold, but a sweep of codes 64 to 96 in the loop bench's tuning deck (tt, band 22 and
band 25) moved the frequency down by 1.6-1.9 MHz at 79 → 80 and 95 → 96: with bit 6 set, a 16-LSB
pair was worth ~11 LSB. The tuning's LSB over a 16-code span then read 0.15 MHz against 0.30, and
the loop's gains came out twice too high. The array also took the top code from 1.33 to 1.04 GHz at
tt and loads the nodes with ~61 fF. Fix: the earlier array is back (commit 44c1361); the dco bench
keeps the wider carry sweep. Open: R23 and R30 (signoff/pending: fine_dnl).

**The like-pair array again, on the band unit without memory (not adopted).** The array of commit
710f225 was put back on the DCO of commit ce9acca and run in the loop bench's tuning deck (the DCO
with bias, predictor, divider and buffers, the bias started at its running mean, each code read
from 15 to 40 ns) at every carry into bits 3 to 7 and at 2^k−1 → 2^k and 255−2^k → 256−2^k, and
in the dco bench, at tt / ss_hot / ff_cold. In the tuning deck it is monotonic at every carry, with
worst DNL 0.50 / 0.58 / 0.82 LSB (159 → 160, 79 → 80, 95 → 96) against 0.89 / 3.09 / 1.85 LSB
for today's array, which is not monotonic at ss_hot and ff_cold. The top code falls to 1.03 /
0.97 / 1.07 GHz from 1.32 / 1.22 / 1.41 GHz, and the tuning ratio to 2.63 / 2.54 / 2.62 from
2.98 / 2.81 / 3.01. The dco bench reads 0.27 / 0.43 / 0.34 LSB at its carries, which miss the
carries into bits 3 to 5 with one of bits 6 and 7 set, where the worst ones lie. It was not adopted, because the top code is 20-24%
low (the pairs' fixed load, R30) and the DNL exceeds 0.5 LSB at ss_hot and ff_cold.

The earlier failure in the tuning deck was an artefact of the simulator, not of the array or of
the creep. That sweep ran outside signoff, where ngspice runs without `ngbehavior=hsa`. ngspice 45
then gives every device inside a subcircuit the instance's m= in place of its own, once any
instance of that subcircuit carries m= (1 where it has none), so the 16-LSB pair's MA (m=2)
counted once and the pair was worth ~7 LSB. With signoff's .spiceinit the multipliers multiply,
and the same deck reads the figures above. No block of today holds a device with m= inside a
subcircuit that is instantiated with m=. A leaf that needs both must draw its parallel devices
as separate instances, and a deck run outside signoff must load signoff's .spiceinit.

**The sampler's sense stage hung at a sixth boundary (R24).** In the sense stage (pred_sense) the
input device on the side that had begun to fall was cut off by a phase edge inside the slow
aperture of its clock (~100 ps rise), so neither output had a pull-down and both sat near 0.9 V
for up to 1 ns. Fix: keepers (0.42 µm) from Q and QB to the tail, as in tdc_sense (commit 623dd07).
BIN still settles 0.3-1.1 ns after FREFD near a boundary (pred_boundary bench), beyond 0.3 T_V, so
the logic treats a BIN or BINL that is not decided by CKR as a missed prediction (commit 32b1589).

**The bias's start-up let go at VBN ~0.7 V (R32).** The old start-up watched only "VBN low" and
released at about 0.7 V, where the reference loop's own surplus is 1-3 µA, so a disturbed deck
could sit near VBN 0.7 V with the ring at ~370 MHz. Fix: the start-up compares the reference
current with a copy of the bias's own poly resistor and pushes current into the core until the
reference passes about half its value (commit d1b8ce2). At ss_hot the detector does not flag that
point, and the reference loop leaves it on its own (signoff/pending: bias_ss_hot).

**The bias's filter capacitors loaded the reference loop.** A filter resistor fed from the core node
made the core charge the capacitors with its small surplus, and settling took ~250 ns. Fix:
separate output diode branches. A MOS capacitor with source, drain and bulk tied shows only its
overlap capacitance in ngspice, so the capacitors are MIM.

**The ring drifted at a held code behind a filtered VBN.** With 26 kΩ and 13 kΩ in series with the
output diodes (a ~4 MHz corner) the DCO at a held code moved 0.5-1.3 MHz over the loop run's first
400 ns. Without the resistors (the diodes' own 8-12 kΩ against the capacitors, a 15-25 MHz pole
for VBN, 8-11 MHz for VBP, commit d8f3683) it moves about as much (0.20 / 0.35 MHz between the
halves of the tuning cycles at tt / ss_hot), so the filter was not the cause; the resistors stay
out because the bias settles faster without them (118 against 182 ns from EN at tt).

**Lock in the one-run form: attempts 7 to 9 (open).** Attempts 1 to 6 were the 800-cycle lock
runs of the earlier bench (above). All three below are development runs of the loop bench's own
path (benches/loop/main.py) on the schematic:
- A1, tt, blocks of commit 1bb26e1 (the DCO and bias on their own supply pins, the RC-filtered
  bias, the like-pair fine array, a 0.2 UI step at FREF edge 20): start −0.006 UI, drift
  −0.0002 UI a cycle, the phase error back inside 1/16 UI 13 cycles after the step, held 8
  cycles to the end.
- A2, commit ac9127d (the fine array restored, a 0.15 UI step at edge 17): drift +0.0024 /
  +0.0073 / +0.0007 UI a cycle and 4 / 0 / 10 cycles held at tt / ss_hot / ff_cold.
- A3, commit d8f3683 (the bias without its resistors): drift +0.0019 / +0.0072, 4 / 0 cycles
  held at tt / ss_hot; 28 cycles counted and 9 / 23 sign-checked, none wrong. Its CI run (commit
  886a92e, the same blocks and bench): drift +0.0020 / +0.0077 / +0.0015 UI a cycle, 4 / 0 / 9
  cycles held at tt / ss_hot / ff_cold, every corner started within 0.035 UI, 0 of 28 cycles
  wrong at each.
Cause, from held-code runs of the same deck at tt (FINE 87 then 100, window forced or in TRACK's
timing): the DCO speeds up by ~1 MHz over the first ~150 ns and ~0.4 MHz over the next 250 ns
whatever the window does, and after the step the integrator follows that moving 800 MHz code, so
the phase error comes back too late to hold 12 cycles in a 40-cycle run. The node that settles is
not found: the bias is flat over the last 90 ns of its 300 ns tuning run (VBN within 0.1 mV), the
DCO's own supply stays within 0.1 mV in a held-code deck of the whole tt deck with the logic as
constant sources, and the band units' floating plates were not saved in these runs.

## Calibration, register block and reference loss (issue 14)

**SEL could not be formed inside the TDC's window.** The phase detector decoded THERM straight
into the SEL register at CKR. THERM settles at FREF', only 1-2 T_V before CKR, so that path had
about 1.2 ns at the top band and needed 19 gate levels (−7.4 ns in the synthesis timing run).
THERM, BIN and BINL are now registered as they arrive, and SEL for the next edge is formed from
those registers within the cycle. It goes out without a register of its own, through thermometer
masks (one AND a threshold) and a table of the next SEL for each count of thresholds passed,
because an encoder, a multiply and a mod-6 add took 10.6 ns against the 3.6-5 ns before the next
window opens. The thresholds are rescanned over the codes (an accumulator, no multiplier) when
the calibration moves inv_n6, and an assertion checks them against the formula on every edge.

**The filter's products had no cycle to themselves.** α·φ, the add of the integrator and the
clamp came to 15.6 ns in the slow library. The products are now registered and φ is saturated to
±16 sixths before them, which adds one CKR cycle to the proportional path (four from a FREF edge
to FINE). The calibration's gains were refitted for that latency with gain_cal's bench: α_n
0.0595 → 0.0548, ρ_n = α_n²/4, giving 1.45-1.55 MHz and at most 1.62 dB over its 180 cases
(1.47-1.56 MHz before the extra cycle). The loop bench's check of FINE's sign now looks two
monitor rows on.

**The logic still misses its 7 ns period.** flow/timing.sh (Yosys onto sky130_fd_sc_hd at
ss_100C_1v60, OpenSTA, unsized, 5% derate) reads −5.5 ns at 7 ns and −2.5 ns at 10 ns on this
issue's RTL. ABC turns the Kogge-Stone adders back into carry chains of 0.7-0.9 ns a bit-stage, so
one 20-bit register-to-register add alone misses 7 ns by 0.8 ns. The worst groups are the
thermometer-to-fraction multiply (t), stage 2 of the phase detector, the filter's products and
gain_cal's dividers and window sums. Closing it needs chains of at most 16 bits a cycle and a
second phase-detector stage, with the latency in the gains; it is listed (pending: timing).

**The dividers at two cycles a bit overran the calibration.** gain_cal's dividers already take
one quotient bit a cycle, but each bit's 18-25 bit compare-subtract maps to a carry chain of
8.3 ns in the slow library (udiv alone, 13-bit quotient). Giving each bit two cycles, as a
multicycle path, added 13 + 10 + 15 cycles to the waits of steps 1, 3 and 4: gain_cal's bench
took 481-505 calibration cycles against its 470, and since FINE then moves later against the
phase, K̂ moved by up to 2.5% and α by up to 35 LSB (bandwidth 1.453-1.566 MHz). It was not
adopted. In the whole netlist ABC also relaxes every path to the worst one's delay, so the
calibration reads −5.7 ns beside the loop's paths and −3.1 ns synthesised alone.

**HOLD came late when FREF came back.** With REF_LOST through a synchroniser the sequencer
entered HOLD only on a later resumed edge (29 of the 30 cycles after the return in HOLD in the rtl
bench's R6 case), so the first resumed edge, whose phase is arbitrary after the gap, was still
treated as a TRACK edge. REF_LOST now enters the sequencer without a synchroniser: it rises only
while CKR is stopped and falls only after CLR, which the logic raises at a CKR edge.

**LOSS fired in the open-loop slide.** The R2 test holds the DCO off lock with the loop open, and
LOSS then counted the growing phase error. LOSS is armed only with the loop closed; the test opens
the loop through CTRL, as the register block now allows.

**A slide of one sixth a cycle read as none.** Near one sixth a cycle nearly every TDC code
misses; gain_cal bridged missed codes with the last decided step before one existed (0), so a try
at s = 1.0 read 0 and cost a re-command. A miss is bridged only after a decided step, and until
then the sampler's bin resolves the phase.

**N̂6 had no margin at a slide of 1/8 sixth.** N̂6 comes from the code steps at the ~32 SEL moves
of 256 cycles, and their quantisation gave up to 3.5% at ss_hot (N6 = 9.1), while a low coarse K̂
at FCW 6 cost a second re-command (up to 488 cycles). The commanded slide is 1/4 sixth a cycle
(window 1/8-3/8), a try more than 1/4 sixth off is re-commanded after 8 edges, and the first read
is the fourth edge after a FINE change.

**ref_watch's clear merged with its CLR pin.** The block's internal clear net was named clr, and
ngspice ignores case, so it was the CLR port: REF_LOST came up set and every set time was
missing. The internal net is rst.

**The loop deck's operating point failed once ref_watch was in it.** In the first CI run with
ref_watch in the top (commit 82f6af7), the ss_hot and ff_cold runs failed gmin and source stepping
and sat in a transient operating point for over 35 minutes (tt converged by source stepping).
ref_watch's count stages are dynamic and its latch is bistable, so nothing fixes their DC state.
The loop bench now starts them cleared by .ic (the count low, the latch reset); a copy of the
ss_hot deck then reached its operating point in 4 s. That CI run was stopped.

**An FCW change inside the band search did not restart it.** The sequencer stayed in BAND_SEARCH
and the search went on with the new target from the step it had reached, so at FCW 8 it kept band
16 instead of 17 (found on reading the change; rtl bench T9 with the restart reverted: band 16,
and 1,384 cycles to lock at FCW 6). The search now resets for the cycle of an accepted FCW. The
same reading found that a calibration cut short by an FCW change ran on in the background and
could set ERR when it ended outside CAL; ERR now comes only from a calibration that ends in CAL.

## The model, its measurements and the noise budget (issue 15)

**The loop model sat in RESET.** The step mode releases reset before the first CKR, as the loop
bench's co-simulation does, and in Verilator every flop stayed unreset: two-state variables give
rst_n no falling edge at time 0, so the asynchronous reset never fired and the register block's
enable read 0. Fix: the testbench drives a reset pulse (high, low at 1 ps, high at 2 ns) before
the first CKR.

**The transfer read ±1.5 dB off.** The first tone plan put sums and differences of tones on other
tones, and through the TDC's quantiser that moved |H| by up to 1.5 dB. Fix: every tone on an FFT
bin that no second- or third-order product reaches, and a record of 2^18 reference cycles
(about ±0.3 dB).

**Peaking 2.8 dB at tt with the measured noise, then 0.96 MHz at ff_cold without it.** With the
unfiltered bias the ring's close-in wander (45.9 ps of jitter at tt) buried the 4 ps tones and the
tt transfer read 1.26 MHz and 2.8 dB. Reading it with the noise off then gave the quantiser's
local gain instead: tones under a TDC step (14 ps at ff_cold) read 0.96, 1.20, 1.12 and 1.47 MHz at
ff_cold, FCW 8, for the pull curve scaled by 1, 0.1, 0.5 and 0, though the pull's slope at the lock
phase is only -0.1 MHz a UI. Fix: the bias's filter (below) and the transfer read with the ring's
and FREF's noise on, which dither the TDC as in the loop, with 6 ps tones: 1.45 MHz and 1.85 dB at
ff_cold, FCW 8, and within 0.05 MHz for the four pull scalings.

**A 50 ps limit cycle from the TDC offset's frame.** The first measured plant gave the TDC offset
against the SEL phase's edge at the DCO, through the mux's 350-460 ps, while the model's sampler
reads the ring's own phase. The TDC and the sampler then disagreed by more than a sixth and the
noise-free model ran a 50 ps limit cycle. Fix: the offset is given in the sampler's frame (the
sampler's clock is matched to CKVP by its replica, within 8-11 ps on the predictor bench), 100.9
ps at tt; the noise-free model then reads 1.2-1.7 ps.

**The budget's TDC term four times the model's.** R10's rule (the whole step²/12 in band, as a
limit cycle) gave 7.5 ps at ss_hot against the time-domain model's quantisation share of about
1.5 ps, and the budget missed its 25% agreement (28.9%) on that term alone. The model's ring
wander (about 2 ps a reference cycle) and the fine step's sigma-delta dither the TDC, and its
R10 sweep over the lock code's fraction moves the jitter by less than 0.4 ps. Fix: the budget
takes the quantisation as dithered (white to f_R/2) and prints R10's bound beside it
(budget_tdc_limit_ps, budget_jitter_limit_ps).

**The ISF deck failed on a band not read.** Once the band table was read at 9 of its 32 bands, the
ISF plan divided by the frequency of a lock band that had not been read (ss_hot, band 23). Fix:
every use of the lock band's frequency before the table is complete takes the filled table.

**The bias's noise sets the DCO's phase noise.** The model bench's estimate reads -80.0 / -88.8
dBc/Hz at 1 MHz at tt / ss_hot against about -99 that the 5.7 ps budget line needs, nearly all
from the bias (ring thermal -98.4, ring flicker -96.8, bias -80.1 dBc/Hz at tt), and the loop
model gives 45.9 ps at tt and 18.6 ps at ss_hot. The bias's output noise (140 Hz/√Hz of ring
frequency at 1 MHz at tt) passed the output diodes' 15 MHz pole unfiltered into tails that mirror
it x20, at 913 MHz/V. Fix: see the next note.

**The bias filtered, and what the filter cost (blocks/bias.spice).** The output diodes now feed the
tails through 2.0 MΩ into 7.2 pF (VBN, ~10 kHz) and 0.70 MΩ into 5.4 pF (VBP, ~35 kHz), each
capacitor at the tails' side and to their rail; 13.5 pF of MIM in all (6,750 µm², against 290
before) and 55 MOS against 19. A timer on a copy of the reference current runs a fast start of
~0.33 µs: copies of the output branches (x12, x8) drive the capacitors, then the diodes alone pull
them onto their own point through small bypass switches. The bias's share at 1 MHz fell by 29.4 /
27.8 / 29.6 dB at tt / ss_hot / ff_cold (measure.py, development runs), and the ring's own devices
now set the DCO's noise: -94.5 / -95.7 / -90.8 dBc/Hz in all. The ss_hot jitter of the loop model
went from 18.6 to 8.4 ps (`make model`, commit 222ddc2). The way there:
- Copies drawn wider than the branch's devices (W 11.2 against 1.4) put the fast-start point 33 mV
  low (the kit's width binning): the copies are m= units of the branch's own devices.
- Switches in the copies' sources cut their current by up to 20%, and a matching switch in the main
  branch moved VBN by -8 mV: the copies are switched at their gates.
- A gate pass still half on while its pull-up fired dipped bn by 7 mV: the passes open at fs and the
  pulls fire at a later threshold (fm).
- A copy turned off while still joined drove its whole current into the output (+20 mV): it is cut
  off by its transmission gate first, then its current source is turned off.
- An 8 µm bypass NMOS left -0.4 mV on VBN when it opened: the bypass switches are 1-4 µm.
- With 1 MΩ and 3.6 pF a start from the DC point moved VBN +4.4 mV and the DCO drifted 1.1 MHz/µs in
  the loop bench's tuning deck: 2 MΩ and 7.2 pF (2.4 mV, flat within 0.1 MHz from 240 to 950 ns).
- A 1 V/µs supply ramp let the timer expire before the supply arrived (VBN 68 mV low): the timer is
  held through 0.51 pF on a copy of the ramp's current.
- The mid-rail transmission gates were nearly off at ss_cold (VBN 14-20 mV low): LVT PMOS with the
  well on VBN or bn.
Open: in the bias bench's second-point run at ss_hot the outputs, forced by the bench, come back only
at RC (16 µs), because the start-up detector does not flag that point and the fast start is not
re-armed; and a start from EN leaves VBN 1.1-1.4 mV above its diode (about 2 MHz at tt), decaying at
16 µs, from the copy switch's charge (signoff/pending: bias_filter).

**The bias's sensitivities read low.** The noise estimate took df/dVBN from a 5 mV step of a source
in series with VBN, but the step is shared between the tails' gates and the bias's own output
capacitor, so the tails saw less: 912 MHz/V read against 1,932 with ideal sources (tt, the old
bias). Fix: the sensitivity is taken over the tails' measured bias step (4.6 mV at ss_hot with the
filter).

**The ss_hot loop run printed nothing after the bias's filter.** With the filtered bias the ss_hot
run started at -0.006 UI and the 0.15 UI step took the phase error only to -0.120 UI, inside the
sign check's 1/8 UI, so no cycle was sign-checked and the bench stopped without its figures (signoff
sim, commit 222ddc2). Cause: the lock code moved from 152 to 148 around the step, so the phase error
sat on a plateau at -0.09 UI. Fix: where no cycle after the step reaches 1/8 UI the check takes the
cycles outside the lock window (1/16 UI), and prints the threshold it used: 22 cycles checked, none
wrong, in the CI run of commit 1053ddf.

## The logic's power (R35)

**The logic's clocks alone are over the IP's power budget.** `make power` (flow/power.sh: the
netlist of `make timing` analysed by OpenSTA at the tt_025C_1v80 library, CKR at 100 MHz, the input
toggle rates of the TRACK rows of the tt loop run at commit ed274cb, schematic) reads 11.69 mW for
the logic, against 9 mW for the whole IP and 1 mW in the budget. The clock pins of the 2,102 flops
take 8.66 mW (gain_cal's 1,134 flops 4.68 mW, the phase detector's 640 flops 2.63 mW), and the CKR
net, with no clock tree yet, 1.35 mW. The data activity adds 1.67 mW, but it is OpenSTA's
propagation from the inputs alone and follows the state it assumes: with the sequencer's state
flops held at TRACK it reads 9.9 mW. Fix (R35): gate the clocks of what idles in TRACK, and give the
flops' activity from a simulation of the run.

**Gated registers were never reset in the RTL benches.** The first build with clock gates
(gain_cal, its dividers and the threshold scan behind rtl/clock_gate.sv) differed from the old
logic from the first cycle in the rtl bench: SEL read 5 against 0 in SETTLE, because the phase
detector's masks held Verilator's initial zeros. Cause: rst_n starts low, and a simulator applies
an asynchronous reset that starts low only at an edge of the process's clock, which the gate kept
off during reset. The kit's flops reset on the level. Fix: the gate's simulation model passes CKR
while rst_n is low; the dlclkp it maps to has no such input and needs none.

**The clock gates were left unmapped.** A Yosys techmap of `clock_gate` onto
sky130_fd_sc_hd__dlclkp_1 found no cell to replace, and the netlist carried the simulation
model's latch and AND as plain gates. Cause: read_slang with `--keep-hierarchy` names each
instance's module apart (`clock_gate$adpll_logic.u_cal.u_gate`). Fix: flow/synth.tcl first gives
every such cell the type `clock_gate` (chtype), then maps it.

**Clock gating leaves the logic at 3.85 mW (attempt G1).** `make power` on commit d5f2ff5 (the
netlist of `make timing`, OpenSTA at tt_025C_1v80, CKR at 100 MHz, the TRACK rows of
tests/cases/logic_tt_fcw8.log) reads 3.85 mW against 11.83 mW on commit 6c74d81: the clock pins
2.04 mW against 8.79, the CKR net 0.32 mW against 1.37. gain_cal with its three dividers (1,007 flops),
the phase detector's threshold scan and its copies for the calibration sit behind six gates. Their
enables are low throughout TRACK, in the RTL (no calibration runs and inv_n6 stands) and in
OpenSTA's propagation, which prints any gate it finds enabled. The dividers lost their divisor copy and their separate quotient
register, and the scan keeps each threshold's last code instead of a 32-bit mask in progress, so
the flops fell from 2,134 to 1,815. The outputs are the same cycle for cycle: every case of the
rtl bench and of the gaincal bench with the old modules beside the new (0 mismatches over 104,536
and 27,806 compared edges a case), and 300,000 random cycles of the whole logic, 20,000 of the
phase detector and 400,000 of gain_cal in Icarus. The rest is over the 1 mW budget: 491 flops still
clock every cycle, 0.66 mW in the phase detector's loop stages, 0.46 mW in the filter, 0.39 mW in
the register block and 0.28 mW in the band search. The last two idle in TRACK and can be gated by
their write and update enables, which their own files must give; the loop's stages cannot.

**band_step's watch gate missed its setup.** The first enable of the gate on band_step's
persistence counters and band was the change of any of its registers, the counters' next values
formed through track, and read -0.90 ns at the gate's input at the slow library: track comes from
the top's state and override decodes 3.2 ns after CKR, and each block's ABC run takes its inputs as
arriving at the edge. Leaving track out of the counters' term met it (+0.30 ns), but OpenSTA then
propagated FINE's bits into a duty of 1.0 and counted 0.12 mW of band_step's clock pins that a held
FINE does not draw, and taking track last alone read -1.07 ns through that subtract. Fix: track is
taken last, and FINE's distance from the last burst's code is tested against two bounds kept beside
it instead of through a subtract. The gate's enable then reads -0.13 ns and the probe machine's
-0.76 ns on commit 00bad30, within the ~1 ns that ABC moves band_step's paths between runs (the
probe machine's enable read -0.79, -0.60, -0.09 and -0.76 ns in four runs, on the start decode that
its state register shares).

**Gating by write and update enables leaves the logic at 2.79 mW (attempt G2).** `make power` on
commit 00bad30 (the same netlist, library, clock and log as G1) reads 2.79 mW against 5.42 mW on
commit 6a5ece5, where band_step had added 357 flops and 1.31 mW of clock pins: the clock pins 1.16
mW against 3.35, the CKR net 0.19 mW against 0.52. The register block loads its control registers
and read data only on an access, the band search clocks only while it searches, band_step's probe
machine only out of IDLE or at a start and its counters and band only when they move, and the
sequencer's counters, the filter's copies of alpha and rho and the lock detector stand still in a
held lock. 1,908 of 2,181 flops sit behind 14 gates, whose enables read a duty of zero in OpenSTA's
propagation of TRACK. The outputs are the same cycle for cycle: every case of the rtl bench with
the logic of commit 6a5ece5 beside the new one (0 mismatches over 73,905 cycles, both edges, every
output and those of the changed blocks), 300,000 random cycles of the whole logic outside TRACK,
900,000 of the register block, band search, sequencer, filter and lock detector, and 4,000,000 of
band_step (116 gain bursts and 39 band steps) in Icarus, and the behavioural loop (d_cosim in
Icarus, tt, FCW 8, 10 us, locked at 7.29 us) wrote the same monitor log, byte for byte, with either
logic. The rest is over the 1 mW budget: 273 flops still clock every cycle, 0.66 mW in the phase
detector's loop stages and 0.37 mW in the filter's, which the loop needs on every edge, and the
combinational cells take 1.28 mW, now the largest part, from OpenSTA's propagation of the inputs
alone.

## The band bank and the loop's parameters (R33)

**The band bank's off units held charge.** A unit was a MIM capacitor from the ring node to a plate
that an NMOS switch grounds; off, the plate followed its node, swung below ground, was clamped by
its own switch and bled off over microseconds, so the ring crept at a held code (R33). Held-code
decks at tt (bias, DCO with its loads, band 20, FINE 100, the frequency over 20-60 ns against
410-450 ns, development runs on commit ed274cb's blocks): the old unit crept +0.72 MHz with node B
started high and +1.38 MHz with it started low. Fix: the switch sits between the ring node and the
MIM, whose other plate is grounded, so an off unit's inner node has no path to swing. Candidates in
the same deck: a 0.42 µm switch with the 1 µm MIM crept +0.084 / +0.086 MHz from either start (the
bias's own settling from the deck's hold: VBN +0.04 mV and VBP -0.04 mV over the run), ran band 20
at 833.8 MHz against 798.7 and read 1313 / 473 MHz at the top and bottom codes against 1327 / 453;
a transmission gate (0.42 µm each) ran band 20 at 626.6 MHz and a 0.84 µm switch at 647.4 MHz, as
their junctions load every node. The switch passes only to VDD - Vt, so the bottom is recovered
with bank capacitance: a 1.1 µm MIM (xschem/dco_band_unit.sch) runs band 20 at 801.8 MHz and creeps
+0.082 MHz. The dco bench on commit ce9acca (schematic): fmin 0.564 / 0.555 / 0.560 GHz, fmax 0.894
/ 0.870 / 0.882 GHz, overlap 36.0 / 38.8 / 39.0 MHz, top code 1.313 / 1.220 / 1.398 GHz, bottom
0.438 / 0.433 / 0.462 GHz at tt / ss_hot / ff_cold; the fine range is now 1.92 / 2.21 / 2.11 band
steps. In the loop deck an off unit's inner node moves by 0.15 mV over the run (tt).

**A band still reads apart by the band it came from: the bias's filter.** With the new unit the
dco bench's band memory (the held band reached from the band above and from the band below, read 40
ns after the change; development runs of commit 27e4bdb) reads -0.124 / -0.034 / -0.144 MHz at tt /
ss_hot / ff_cold and -0.236 / -0.167 MHz at ss, -40 C and ff, 125 C, against 0.1. A pull-down that
held an off unit's inner node at VSS changed it by less than 0.01 MHz at tt (commit 9025d32, taken
out again). A held-code deck at tt (band 20 at FINE 128, reached at 20 ns from band 21 and from band
19, read over 60-90 ns) shows the cause: the band change moves the P tails' drains, which kick VBP
through their gate-drain capacitance by +0.07 / -0.03 mV, and VBP's filter (0.70 MOhm, 5.4 pF, 4.6
us) holds the kick; the ring reads -0.065 / +0.083 MHz against the band started in place. VBN moves
by less than 0.05 mV. The kick scales with the tails' gate-drain capacitance over the filter's, so
the bias that the next issue builds must take it (the row dco_band_memory stays pending).

**The ring ran 0.27% faster a degree C: the bias's current rose with temperature.** Held-code decks
(bias, DCO with its loads, band 20, FINE 92, each temperature with the bias at its own operating
point, development runs on commit 88ca422's blocks) read 801.7 / 1001 MHz at 27 / 125 C at tt; the
beta multiplier's current rose 64 / 82 / 112 uA (whole bias) at -40 / 27 / 125 C. Two facts set the
fix. The ring itself, fed a fixed current, still runs 20% faster from -40 to 125 C (768 / 817 /
921 MHz at tt, 653 / 770 MHz at ss, 896 / 1113 MHz at ff), and its frequency follows only the square
root of the current (742 / 817 / 875 MHz at 15 / 18 / 21 uA), so the current must fall about 2,250
ppm a degree C. And the kit's xhigh_po resistor has a behavioural body in ngspice, whose model
temperature coefficient (-2,470 ppm) is not applied: its simulated resistance is flat (7,862 / 7,867
/ 7,835 Ohm at -40 / 27 / 125 C), so a reference built on it is tuned to a coefficient the silicon
does not have. Fix: a threshold-referenced core (M1's VGS in weak inversion over a high_po resistor,
whose +514 ppm the kit models), with its output diodes on twice the core's current. Attempts in the
same decks: M1 at W/L 20 (0.8 V of VGS, near its zero-coefficient point) ran +25% hot; W/L 80 ran
+4.5% at 125 C; 320 ran +1.3 / +2.0% at -40 / 125 C at tt but +3.0% at ss; 480 at L 1 held +-1.3%
at every process, but its 4 pF gate put na's pole near nb's and the core oscillated from its
operating point (a transient from the op left it in ~100 ns); W/L 240/0.5 with 1 pF on nb holds the
ring at 808 / 797 / 799 / 813 MHz at -40 / 27 / 85 / 125 C at tt, 644 / 647 / 655 / 667 MHz at ss and
1022 / 1002 / 1004 / 1029 MHz at ff (held-code decks). A share of n-diffusion resistor (+1,440 ppm) in
XR moved the hot end by less than 0.7%, because the ring's own coefficient rises as its current
falls. Two more faults came with the new core: the mirrors on pg are LVT (a standard PMOS diode
left M2 no headroom), so pg sits at 0.8-1.4 V and the fast start's NMOS gate switch no longer passed
it (VBN reached its point only after 0.5 us); the switch is now a transmission gate. The band memory
that VBP's filter held (above) fell to -0.075 MHz at tt with VBP's capacitor at 14.4 pF, and the P
side's fast-start copies went from x8 to x20 with switches of 4 um, so the start from EN settles in
0.19 / 0.26 / 0.14 / 0.28 us at tt / ss_hot / ff_cold / ss_cold (bias bench, development runs of
commit 020c049).

**The loop bench tuned ss_hot to the rail's quarter of a band.** On the new bias the loop bench's
tuning guessed band 27 from the end bands, read bands 26 to 28, and took band 26 at FINE 16.9, the
best of the three: the run drifted +0.0029 UI a cycle and held no cycle (development run of commit
020c049). The guess takes the period as linear in the band code, which the new bias's band table at
ss_hot no longer follows closely. Fix: while the best target code lies in the fine range's outer
quarters, the tuning reads the next band toward mid-range too. The same corner then tuned band 25
at FINE 83.5 and held 12 cycles with a drift of +0.0008 UI a cycle (development run of commit
2acdc72).

**At ss_hot on the new bias the loop's small-signal gain falls (closed by the array of one varactor length, below).** The model bench at ss_hot
read 1.209 / 1.152 MHz of bandwidth and 3.16 / 3.65 dB of peaking at FCW 6 / 7 (development runs of
commit b835e6b), where budget.py's linear loop on the same plant reads 1.45 / 1.48 MHz and 1.82 /
1.79 dB; the old bias met both rows at every corner (CI run of commit 31c3dab). The tones' transfer
depends on their size: at FCW 7 tones of 6 / 9.2 / 11.5 / 18 ps read 1.15 / 1.35 / 1.45 / 1.53 MHz
and 3.65 / 2.40 / 2.05 / 1.71 dB, alike for two seeds. The DITHER unit, a pair unit like bits 0 to
2, weighs 1.31 / 1.43 / 1.08 mean LSBs at FCW 6 / 7 / 8 at ss_hot on the new bias (1.15 at tt), so
the sigma-delta fraction's frequency steps back at each integer wrap and small phase errors meet a
lower gain; the pair units' weight against the single varactors of bits 3 to 7 also sets the fine
DNL of 3.25 LSB at ss_hot. The lower tail current at ss_hot (the bias now falls with temperature)
lowers the ring's swing (1.41 V against 1.62 V at tt), where the pair units' C-V curves part from
the single varactors'. Not fixed here: the fine array of like units (R23, R30) removes the unit
ratio. At FCW 8 the same corner first read 2.13 dB over 2^18 cycles, but three seeds read 1.22 /
2.13 / 2.47 dB there and 1.39-1.60 dB over 2^20, so the tones run now records 2^20 cycles.

**The loop bench's logic ran on the RTL's default parameters.** The bench compiled the logic with
`iverilog -P logic_cosim.u_logic.ALPHA=...`, but Icarus takes -P for the root module's parameters
only and ignores the rest without a word: every transistor run so far (attempts A1-A5 and every CI
run) had ALPHA 1318 and RHO 497 (the uncalibrated gains, ~2.8 MHz of bandwidth by R26), and tt's
INV_N6 22 and TDC_OFS 1351 at every corner, while the bench printed the calibrated figures and the
loop model ran them. Found in the ss_hot run of commit 9415d40: the 0.15 UI step read 0.115 UI,
because the TDC's tt N6 (11.6 taps a sixth) was applied to ss_hot's 9.1. This is why
model_agreement missed by 30-155 %, and why the second review's case 5 (the model at twice the
bandwidth) read 80-105 %: the transistors ran at about twice it. Fix: benches/common/logic_cosim.v
takes FCW_RST, INV_N6, TDC_OFS, ALPHA and RHO as its own parameters and passes them down, the
monitor log reports the logic's parameters as compiled, and the loop bench stops when they differ
from those asked (tests/loop_measure.py has the case). The behavioural loop's FCW was passed the
same way and now goes through the root module too.

## RV's capture and CKR's fall (R34)

**The logic sampled RV on the edge that changes it.** The counter captures R_V at CKR's rise and
moves RV 0.11 to 1.01 ns later (counter bench: RV0 109 / 149 / 199 ps and RV5 608 / 791 / 1005 ps
after CKR at ff_cold / tt / ss_hot, development runs at commit 0b4d611), and the phase detector
registered RV on that same rise, so behind a clock tree of more than ~0.1 ns it took a mix of old
and new bits. The co-simulation hid it (CKR reached the logic through a 1 ps bridge), and
flow/timing.sdc gave rv 1.0 ns as its earliest change, so no hold check could fail. Fix: RV is
registered on CKR's falling edge, which still holds the count that the rise used to read, so the
detector's latency, gain_cal's gains and the model are unchanged (the rtl and gaincal benches and
the loop model's step and lock runs print the same figures as before). CKR's high time falls short
of FREF's 5 ns by at most 0.78 T_V at any corner (benches/retimer/ckr_high.sp), which leaves 2.7 ns
at the slowest band's 2.9 ns against RV5's 1.01 ns. The loop bench now delays CKR into the logic by
0.5 ns (`make loop CKR_DELAY=0.8n` for another delay), and flow/timing.sdc takes rv's delays from
the counter bench.

The loop bench at tt, FCW 8 (`benches/loop/main.py --corner tt --fcw 8 --ckr-delay D --out DIR`),
ran as two development runs side by side on the schematic at commit 0b4d611, one core each:

| CKR delay | cycles checked | count errors | sign checked / errors | loop_cycles | held cycles | minutes (analysis / wall) | s a DCO cycle |
|---|---|---|---|---|---|---|---|
| 0.3 ns | 28 | 0 | 10 / 0 | 0 | 8 | 15.1 / 25.2 | 2.54 |
| 0.8 ns | 28 | 0 | 10 / 0 | 0 | 7 | 14.7 / 24.9 | 2.48 |

The held cycles, below the 12 that lock_us needs, and the preset's drift of +0.0026 / +0.0025 UI a
cycle belong to the held-code creep (R33). The same deck with the old rising-edge capture reads no
error at 0.3 ns, because at FCW 8 successive counts differ by 8, so RV0 to RV2 hold, and at tt only
RV0 and RV1 move within 0.3 ns. At 0.8 ns it reads the wrong count in 22 of 28 cycles and the
wrong sign in 7 of 22 (loop_cycles 29), and the phase error reaches -16.8 UI.

`make timing`, before (commit ed274cb) and after: worst setup slack -5.612 and -5.935 ns at 7.0 ns
(17,686 and 18,158 cells), both on therm_r to t_q, a path without rv. One-line rewrites that change
nothing logically move ABC's result by as much (-5.716 ns before, -5.484 ns after). rv's capture
reads -0.700 ns setup and +1.194 ns hold before (the hold against the 1.0 ns given as rv's earliest
change), +1.331 and +4.271 ns after. With 0.5 ns of clock tree latency and rv's measured delays,
the old capture's hold reads -0.197 ns and the new one's +3.771 ns. The R_V arithmetic from the
falling-edge register into the detector's first stage now has CKR's low time, 2.3 ns at the least,
and reads -5.224 ns (open, with the rest of the logic's timing).

**CKR carries a runt when FREFD's low time is short (open).** In a first sweep of ckr_high.sp,
with FREFD high for up to 5 ns + 7/8 T_V (4.26 ns low at 0.45 GHz, tt), CKR, low since 104.667 ns,
rose at 106.667 ns and fell at 106.843 ns, a 0.18 ns runt (development run). Cause: path R had made
CKR and fallen, but path F's output falls up to 2.2 T_V after FREFD does; the next FREFD rise found
CKR low, so the bin latches opened while the sampler still read 6, the select moved to path F, and
its output, still high, passed through the mux. With a 5 ns low FREF this needs T_V above about
2.3 ns (below ~0.44 GHz), which the slowest band at ss_hot reaches once extracted (~0.34 GHz), and
any FREF with less than half its period low brings it closer. Candidates: open the latches only
when both path outputs are low, or hold the select while BIN reads 6. Not fixed here.

## Drift after lock (R36)

**A held band lost lock 9-16 °C into the temperature ramp.** The loop model, locked at tt and then
ramped at 165 °C a ms with VDDA moving the same way, dropped LOCKED at 11.0 °C on the way to −40 °C
and at 35.9 °C on the way to 125 °C; at ss_hot at 105.3 °C and, on VDDA alone, at 1.759 V
(development runs of commit 0bf0509). Cause: the ring moves 2.35 MHz a K and 0.705 MHz a mV at a
held code (1.66 MHz and 1.031 MHz at ss_hot), FINE reaches 8 codes from a rail, LOSS fires and the
band search runs the phase error to 21 UI. Up to the loss the loop tracks within 0.10 UI. Fix:
a bias that holds the ring flat over temperature (the bias issue) and a band step in TRACK with
the gains following the band's LSB (the logic issue); after relocking at −40 °C in band 28 the
first gains give 1.927 MHz, over the 1.9 MHz limit.

**The model ran out of bands at ss, −40 °C.** Scaled by the lock band's measured drift (0.624 from
125 °C to −40 °C), no band of the model reaches 800 MHz at −40 °C and 1.71 V, while the dco bench
at that crossing reads 0.851 GHz at band 31. The drift is read in the lock band alone and applied
to every band, and the top bands slow less when cold. Not fixed: reading the top band's drift at
the cold end would cost one more deck a corner.

**The first gain probes read the slide per code 8 % low.** With probes of FINE +-8 codes every 16
cycles, 32 to a burst, the first burst of the tt cold ramp gave alpha 2.86 against the
calibration's 2.63, and the first round of a band step's probes over-corrected by ~30 % (14.4 codes
where ~11 were needed; development runs of the loop model, tt, on the working tree before commit
af957e4). Cause: the probes alternate in sign, and 16 cycles after one the loop is still pulling
its phase back; the read subtracts the trend of the four edges before a probe, which holds more
of that pull than the four edges after, so every probe reads smaller. The burst-to-burst spread
was also +-8 %. Fix: 32 cycles a probe and +-16 codes. The first burst then reads alpha 2.555
(3 % off) and a step converges in two or three rounds to within 0.3 codes at tt.

**The calibrated gains alone give 2.58 MHz at the hot end.** Without gain tracking the tt ramp to
125 C, 1.71 V kept band 20 (FINE 104 to 211) and held lock, but the LSB there is 520 kHz against
the 347 kHz calibrated, and the tones read 2.583 MHz (loop model, tt, the same tree with the band
steps and without the gain bursts). The LSB follows temperature within a band, not only across a
band step, so the gains follow the measured slide per code in TRACK.

**Sixteen probes a round left the rtl bench's step 1.7 codes off.** In T18 (2 kHz a cycle of
drift, commit 56c7e1a) three rounds read 92.4, 89.2 and 93.7 codes, the last was taken, and
|phi_e| reached 0.203 UI after the step. The bench's ring has little noise, so FREF sits on one
TDC code and 16 probes average a quantiser that is hardly dithered; the drift also moved FINE from
235 to 243 during the rounds, near the loss detector's 247. Fix: 32 probes a round, the mean of
the last two rounds, and thresholds at 224 and 31: 0.087 UI.

**The hot end of ss_hot sits near 1.2 MHz.** Over seeds 1, 2 and 3 the loop model's ramp to
1.89 V at 125 °C ends at 1.309 / 1.300 / 1.191 MHz (commit fc0968c's RTL on the tree, development
runs with the model bench's ss_hot plant). The tracked alpha there was +4 / +1 / -5 % from the
calibrated alpha scaled by the plant's LSB, and the corner's own bandwidth at lock is 1.247 MHz
(the tones read ~9 % under budget.py's formula at ss_hot, P19), so the probes' spread alone
crosses the limit. The gain probes span FINE +-16 codes, across the kinks of the model's fine
curve (0.39 to 0.47 MHz a code between its measured points at ss_hot), so a burst does not read
the slope at the code where the loop sits. Open: a narrower probe with more of them, or the
corner's bandwidth itself (P19).

**A step 2 MHz off, or BAND a cycle apart from FINE, loses lock.** In the model bench's band step
cases (tt, commit af957e4) a step of the right size gives 0.066 UI and +-1 MHz 0.19 / 0.16 UI,
while +-2 MHz reach 1/4 UI long enough for LOSS, and a one-cycle skew either way (a whole band
step of ~27 MHz for one cycle) sets LOSS in four of five cases. Not a fault of the design, whose
steps are measured to ~0.1 MHz and land on one edge: the cases show the margin.

## REF_LOST's synchroniser and an FCW written in HOLD (R37, R38)

The runs of the old RTL below are development runs of the rtl bench of commit ff23db0 with
rtl/sequencer.sv and rtl/adpll_logic.sv of commit 895048f.

**An FCW written in HOLD kept the old calibration.** The sequencer ignored fcw_change in HOLD, so
CAL_VALID stayed set. In T16 (locked, FREF stopped 2 µs, FCW written once FREF is back with
REF_LOST still set, then the clear) the old RTL read CAL_VALID 1 after the write and entered
ACQUIRE on the old band and integrator. FINE railed, the 512-cycle limit sent it to BAND_SEARCH,
and it locked 1,220 cycles after the clear at FCW 8 to 6 (1,137 at 6 to 8), inside the bench's
1,500-cycle lock limit, so the lock alone did not show the fault. 4 of the case's 6 checks
failed. Fix: an accepted FCW clears CAL_VALID in every state, and HOLD still waits for the clear.

**REF_LOST reached the state register as it stood.** T17 places the watchdog's set 65.2 T_V after
the last CKR (the refwatch bench reads 64.8-65.9 T_V). After a gap of 64 or 65 T_V, REF_LOST
rises 1.50 or 0.25 ns after the returning CKR at FCW 8 (2.00 or 0.33 ns at FCW 6). In a
zero-delay simulation the state register takes it cleanly at the next edge, so the bench counts
any move of a REF_LOST-driven register input from 0.3 ns before to 2.5 ns after a CKR edge,
where flops behind a clock tree can split. The old RTL moved the sequencer's input inside that
window in all four gaps (4 failures). Fix: two flops on CKR before the sequencer and STATUS.

**Holding the filter from HOLD alone let the first edge back into the integrator.** With the
synchroniser, the sequencer enters HOLD two CKR edges after the one that first samples REF_LOST,
and the first edge back reaches the integrator at the fourth CKR after it. The watchdog may set as late as 72 T_V, which
at 0.6 GHz is 13.3 ns after a 64 T_V gap, past the second edge back. In that case the filter held
from HOLD alone took the edge's phase error and its integrator moved 1.20 LSB (limit 0.5). Fix:
the filter holds from the synchroniser's output, one cycle ahead of HOLD, and the integrator then
moves at most 0.012 LSB.

**The rtl bench returned FREF one edge late.** stop_fref gave the gap's phase advance to the
model's step after the returning CKR. The model steps at CKR's fall to the FREF edge that the next
CKR reads, so the returning CKR read a phantom edge 10 ns after the last one, and the gap's phase
reached the logic one CKR later than on the chip. This hid the filter's late-set failure above.
The advance now goes to the step taken as CKR stops. R6's relock at FCW 6 went from 135 cycles and
0.284% to 69 cycles and 0.052%, and every case still passes.

**The ring's temperature coefficient follows the band (open).** The bias was set flat on band 20
(held-code decks at FINE 92), and the dco bench's dco_temp_drift row, which holds the 800 MHz band
of each corner, read 0.74 / 2.47 / 8.27 % at tt / ss_hot / ff_cold (bands 20 / 24 / 11; 795.4 /
759.6 / 673.9 MHz at -40 / 27 / 125 C at ff_cold) and 4.99 % on band 14 at ff, 125 C (CI run of
commit 5e8b5ab). Low bands, with many units on, slow when hot and high bands speed up. The first
reading blamed the band unit's NMOS switch, which passes its MIM only to VDD - Vt while Vt falls
with temperature. Held-code decks at FINE 128 (bias, DCO with its loads, each temperature with the
bias at its own operating point, development runs on the blocks of commit 0c19214, schematic) show
that the switch is the smaller part. With each unit replaced by an ideally switched linear capacitor
(2.0 fF on, 0.3 fF off, a behavioural stand-in) the ring still moves from -40 to 125 C by -11.9 /
-4.5 / +0.4 % in bands 4 / 16 / 28 at tt, -11.8 / -4.4 / 0.0 % in bands 8 / 14 / 20 at ff and -2.6 /
+0.6 / +2.3 % in bands 16 / 24 / 30 at ss. The committed unit reads -15.3 / -7.4 / -3.2 / +0.4 /
+2.0 % in bands 4 / 12 / 16 / 20 / 24 at tt, -20.5 / -9.5 / -0.8 % in bands 8 / 14 / 20 at ff and
+1.9 / +5.1 / +2.9 % in bands 16 / 24 / 30 at ss. The cause is in the ring and its bias: fed a fixed
current (17 uA into each output diode) the ring with ideal capacitors speeds up by 14.2 / 17.6 /
18.3 % in bands 4 / 16 / 28 at tt, but a heavily loaded ring follows its current more closely (about
I^0.63 in band 4 against I^0.40 in band 28), so the bias's falling current (73 to 48 uA over the
range at tt) slows the low bands more. Read near 800 MHz, ideal units would leave the corners about
-4.5 / 0 / -11 % apart end to end at tt / ss / ff, 11 % between them, so no single coefficient of
the bias brings all three within 2.5 %; the committed unit widens that to about 20 %. Giving the N
and P tails their own coefficients (ideal current sources, six pairs from -0.6 to -0.9 in ln(I) for
N and -0.2 to +0.3 for P over the range) left bands 4 / 16 / 28 at tt at best at +1.8 / +6.0 / 0.0 %
(N falling to 0.55 of its cold current, P flat), with band 16 always the highest. Candidates that
remain: a ring whose frequency follows its current alike at every load, or a bias whose coefficient
follows the band code (BAND brought to the bias). Neither is in the band bank or the bias alone.

**A transmission gate in the band unit drifted more (not adopted).** A PMOS beside each unit's
switch (both 0.42 / 0.15 um, gates from a true and a complement inverter a bit) lets the MIM see the
whole swing, so its MIM went to 0.85 um for the same band step (commit 3d60a54). The dco bench at
ff_cold (schematic) read dco_temp_drift 9.26 % (band 17: 805.0 / 758.5 / 668.6 MHz at -40 / 27 / 125
C), band memory +0.194 MHz, creep +0.055 MHz and a top code of 1.410 GHz against 1.616; at ff, 125 C
the held band 20 drifted 6.47 % and dco_fmin_hot read 0.545 GHz. Cause: the on gate's two channels
and the PMOS junctions are MOS load on the node, whose capacitance grows when hot as Vt falls, so
every band slows more when hot (held-code decks at ff: -27.4 / -21.1 / -12.2 % in bands 8 / 14 /
20); a bank of MOS gate capacitors behind ideal switches reads -21 % in band 4 at tt for the same
reason. Fix: the NMOS series unit is restored (commit 1770d5f).

**Other band units in the held-code decks (not adopted).** A MIM from the node to a plate that a
full-gate NMOS grounds sees the whole swing without a Vt limit, and a second NMOS (gate on BAND)
ties the off plate to its node so that it keeps no charge (R33). Held-code decks at tt (development
runs, schematic): the top code fell to 794 MHz against 1303, because the follower's inverted channel
loads every off unit's node, and the coefficient still spread from -17.8 % in band 8 to -10.6 % in
band 24. Two units' MIM behind each series switch (bits 1 to 4) lifts the top code to 1448 MHz, but
the larger charge behind each switch makes the unit's share follow the switch's drive: at a 1.56 um
MIM the bank gave too little capacitance (band 20 at 1046 MHz, bands 8 / 28 +5.5 / +3.7 % at tt),
and at 2.0 um bands 4 / 16 / 28 read -1.2 / +31.6 / +8.5 %. A longer series switch (L 0.3 and 0.5
um, the committed MIM) does the same: at L 0.5 bands 4 / 16 / 28 read -10.0 / +13.3 / +7.6 % at tt
and bands 8 / 14 / 20 -15.5 / +39.1 / +30.1 % at ff, since the low bands still slow when hot while
the middle bands' units fall behind their switch. None of these was committed.

**A bias coefficient set by the band code (not built).** The third attempt at dco_temp_drift gave
the bias's output current a temperature coefficient chosen by band bits, with its value at 27 C
left alone. Held-code decks at FINE 128 (DCO with its loads, the bias replaced by ideal currents
into copies of its two output diodes, each diode's current following the bias's own at -40, 27 and
125 C times a factor, on the corners' supplies of 1.8 / 1.71 / 1.89 V; development runs on the
blocks of commit d964f70, schematic) give, band by
band, how far the change of ln(I) from -40 to 125 C may be moved, linearly in temperature and on top
of the bias's own, while the band stays within 2.5 %. With the factor at 1 the decks read the
bench's figures (0.78 % in band 20 at tt and 2.49 % in band 24 at ss, against 0.74 and 2.47 %).
The ranges are listed below, with the drift on the committed bias in parentheses.

| band | tt | ss | ff |
|------|-------------------------|-------------------------|--------------------------|
| 4    | +0.16 to +0.29 (8.28 %) | +0.02 to +0.17 (3.02 %) | +0.34 to +0.39 (14.63 %) |
| 8    | +0.11 to +0.25 (6.24 %) | -0.02 to +0.14 (1.78 %) | +0.27 to +0.37 (11.43 %) |
| 12   | +0.05 to +0.20 (3.85 %) | -0.07 to +0.10 (0.36 %) | +0.15 to +0.30 (7.17 %)  |
| 16   | -0.03 to +0.15 (1.61 %) | -0.13 to +0.06 (0.92 %) | +0.03 to +0.23 (3.07 %)  |
| 20   | -0.11 to +0.10 (0.78 %) | -0.20 to +0.02 (2.04 %) | -0.13 to +0.15 (0.94 %)  |
| 24   | -0.17 to +0.07 (1.32 %) | -0.25 to 0.00 (2.49 %)  | -0.19 to +0.11 (1.25 %)  |
| 28   | -0.19 to +0.08 (1.12 %) | -0.25 to +0.02 (2.06 %) | -0.21 to +0.12 (1.01 %)  |

In bands 4 to 12 the middle of each range at ff lies 0.21 to 0.27 above that at ss. About 0.11 of
it is the bias, whose current falls more over the range at ff (ln(I) -0.53 against -0.42 at ss, N
diode), and the rest is the ring's own response at that load. In bands 4, 8 and 12 the ranges at ff and at ss do
not meet (band 4 needs at least +0.34 at ff and at most +0.17 at ss), so no coefficient set by the
band code alone holds every band at every process. Counting
only the bands that reach 0.6-0.8 GHz at a corner (about 4 to 13 at ff, 11 to 20 at tt and 16 to
24 at ss), a coefficient falling linearly with the whole code fits only at the edges of the ranges
(+0.39 in band 4, the top of its range, and 0.029 less a band, 0.004 inside the range in band 8),
which leaves nothing for the spread of a real PTAT leg. Three bits (BAND4:2) fit only with band 11
at tt left out, and then within 0.01 in bands 12 to 15, with the bands between the decks' own
interpolated. Two bits (BAND4:3) cannot, because band 8 at ff needs at least +0.27 and band 12 at
tt at most +0.20. BAND4 alone (+0.24 below band 16, -0.05 from it up) would hold the row's three
held bands (20, 24 and 11) and none of the low bands at ff or bands 12 to 15 at tt.

The hazard rules out every form of it. A coefficient that follows the band changes the current at
every temperature but the one where its legs cross, and the output filters (tau 16 us) pass the
change to the tails over tens of microseconds. Held-code decks on the committed bias, with the
switched leg as an ideal current at each output diode stepped on the band's edge (development
runs on the same blocks, schematic), read the following.

| change | corner | reading |
|--------|--------|---------|
| BAND4 alone, band 15 to 16 (current -14.8 %) | ss, 125 C | 584.20 MHz from 40 ns and 583.25 MHz from 390 ns after the change (20 periods each), against 538.1 MHz settled |
| BAND4 alone, band 15 to 16 (current +12.5 %) | ff, -40 C | 917.72 MHz from 40 ns and 919.70 MHz from 390 ns after the change, against 978.9 MHz settled |
| whole code at 0.0225 a band, band 24 from 25 and from 23 | ss, 125 C | 785.34 against 792.80 MHz, band memory -7.46 MHz |
| whole code at 0.0225 a band, band 11 from 12 and from 10 | ff, -40 C | 799.88 against 791.00 MHz, band memory +8.88 MHz |

After the BAND4 step 46 MHz (ss) and 61 MHz (ff) were still to come, and the ring crept -0.95 and
+1.97 MHz in 350 ns, so the band search's 16-cycle counts would be taken on the old current and the
locked ring would then move by about two band steps. The band memory row is judged at ss_hot and
ff_cold, where the step in current is largest, and the fit above at 0.029 a band would read about
1.3 times the figures in the table. Not built, and the decks are not committed. A coefficient that
follows the band has to act after the filters, for instance tail segments on a second bias line with
its own coefficient and filter, switched by band bits at the tails. That is a change of the DCO, and
charge switched at the tails onto the bias lines already sets the band memory (R33).

## The logic's setup timing at 7 ns (issue 25)

The figures below are development runs of `make timing` (Yosys onto sky130_fd_sc_hd at
ss_100C_1v60, OpenSTA at ss_100C_1v60 and ff_n40C_1v95, with the clock latency, uncertainty and
derates of flow/timing.sdc), given as the setup slack at the slow and fast libraries. The RTL of
commit 0c19214 read −7.14 / −0.10 ns with ABC's default script. A block "mapped alone" is the same
flow on that module, its ports timed as flops (inputs 1.3 ns after CKR, outputs 0.3 ns before).
ABC's result for the loop's paths moves by up to 1.4 ns with changes elsewhere in the same run,
so differences below that are not read as the effect of a change.

**ABC's default script rippled the prefix adders again.** Yosys maps every add to a Kogge-Stone
tree, but the script that ABC runs for `-D` rewrites the AIG for area (dc2) before mapping, and the
mapper then met 20-25 bit adds as chains of maj3 cells. The script is now given in
flow/synth.tcl without dc2 and dretime, with &dch's structural choices kept: −5.69 / +0.02 ns on
the same RTL. Without &dch as well it read −6.71 / −0.24 ns, with dc2 kept −5.68 ns, and with
&nf's pin permutation (−p) −5.61 ns (the last two on the RTL of commit 8473d7b, against −5.15 ns). The
other prefix trees that Yosys ships read worse on the RTL of commit 6c74d81 (Han-Carlson −5.93 ns,
Sklansky −5.85 ns, Kogge-Stone −5.15 ns).

**Booth multipliers from Yosys were slower.** `synth -booth` read −7.76 / +0.02 ns (RTL of
0c19214): the thermometer-to-fraction product went from −5.54 to −7.76 ns and the filter's α
product from −5.32 to −6.79 ns. Yosys's own carry-save trees were kept for those two.

**One ABC run for the whole logic relaxed every block to the loop's worst path.** &nf maps against
the worst path's delay, not against the target, once the target cannot be met, and it recovers
area on every other path up to that delay. With the loop's paths near 10 ns in ABC's model, the
calibration, the lock detector and the band search read down to −3.2 ns (commit 8473d7b), against
−1.07 ns for gain_cal mapped alone. ABC also met its own 7.0 ns target on a block whose
register-to-register paths then missed by 1.17 ns in OpenSTA (gain_cal alone, +0.26 ns at a 5.0 ns
target), because it sees neither the flops' clock-to-output and setup times, the uncertainty, the
derates nor the wire load. Each block is now mapped by its own ABC run against the period less
2 ns and the netlist flattened afterwards. On the RTL of commit 6c74d81 this reads −5.15 ns with no
failing endpoint in gain_cal or the lock detector, against −5.34 ns for one flat run, in which
gain_cal read −3.45 ns and the lock detector −1.53 ns. On the RTL of 0c19214 the same mapping had
read −6.69 ns against −5.69 ns flat, and runs that kept only gain_cal, or gain_cal, the lock
detector and the band search, apart read −5.77 and −5.80 ns. A path from one block through the top's code selects into another
is split between runs that each allow it the whole target, so such paths (the top's control
decodes into the filter and the lock detector) are mapped no better than before.

**The phase detector's R_V arithmetic had only CKR's low time.** RV is taken on CKR's fall, and
R_R − R_V + c_int, its product by 6 and the band search's count R_V − c_int were formed between
that fall and the next rise, 2.3 ns at the shortest: −4.83 ns at the slow library and +0.02 ns at
the fast one with the new script (RTL of 0c19214), and −0.10 ns, the fast library's only miss,
with the old one. Fix: R_V passes into stage 1 in a plain register and the phase error's R_V terms
are formed in stage 2, beside the rounding u. For the band search's count the fall also takes
R_V − 1 and R_V − 2, formed from RV before the fall, and c_int picks one at the rise (a first
version formed R_V − c_int before the fall, but c_int comes from a rising-edge register and had
only the high time: −0.72 ns). Stage 2 also forms the high bits of the phase error, its wrap and
the alignment's compare for each of the four values of u and lets u select among them. The
detector's outputs are unchanged cycle for cycle (400,000 random cycles against the old module,
wraps and saturations included). The half cycle now reads +0.42 / +1.64 ns, rv's setup +0.01 /
+1.41 ns, and the fast library +0.92 ns (commit 6c74d81).

**gain_cal missed by 1.1 ns mapped alone.** Its worst paths were the 13-row product of the slide
command (−0.88 ns), FINE from that product's rows through the final add, the command's offset and
the clamp (−1.07 ns), the K range checks after the K product's last add, and the lock code's
conditional negation. Fix, with no added cycle (the bench's longest calibration takes 468 of its
470): radix-4 Booth digits of the divider's result, encoded when it is stored, so the products
have eight rows; the command's offset summed as a ninth row, so FINE follows one carry chain; the
clamp's compare as the sign of its own sum beside that chain; the K range checks taken at the
product's last step as flags; the K digit's select decoded a step ahead; and the lock code's
negation as a carry-in. The N6 product's rows carry the lower code's offset, and the lock code,
16 above it, is checked against its rails less 16. gain_cal mapped alone reads +0.29 ns and its
bench prints the same figures to the last digit; 15,000 random calibrations against the old
module (about 12,000 succeed) gave the same outputs cycle for cycle.

**The lock detector waited on FINE.** FINE reaches it through the top's code selects late in the
cycle, and the loss window's count, its compare and the decisions followed. Both counts are now
formed ahead and FINE's flag picks one; mapped alone it reads +0.84 ns, and 2 million random
cycles against the old module gave the same outputs.

**The loop's own paths still miss at the slow library (open).** At commit 6c74d81 the slow library
reads −5.15 ns. The thermometer-to-fraction path of the phase detector (−5.15 ns: 4.4 ns to decode
THERM with its bubbles, then the code times inv_n6 and the rounding) and the filter's two stages
(α·φ −3.29 ns and ρ·φ −3.55 ns, each a 13-bit saturation and a 13 × 13 bit carry-save tree with
its final add; FINE, DITHER and the integrator −3.7 to −4.7 ns, partly behind the top's control
decodes and the band search's count) need up to twice the ~5.3 ns that a register-to-register
path has after the clock-to-output, setup, uncertainty and derates. The detector and the filter
mapped alone read −6.13 and −3.93 ns. Neither the faster adders nor a new arrangement within the
cycle close them, and a register inside them adds a cycle of loop latency, which the gains and
the model would have to carry, so they were left for that decision. The phase detector's other
paths (the threshold scan −3.57 ns, SEL −1.38 ns, the masks) share its ABC run and are relaxed to
its worst path.

## The fine array of one varactor length (P19, R23, R30)

**The pair units parted from the single varactors (fixed).** Bits 0 to 2 and DITHER were pairs at
L 0.15 and bits 3 to 7 single varactors at L 0.15, 0.3 and 0.6: fine DNL 0.96 / 3.25 / 2.06 LSB at
tt / ss_hot / ff_cold, and the DITHER pair weighed 1.15 mean LSBs at tt and 1.31-1.43 at ss_hot
(P19). Development decks (the dco bench's deck with one band held, each bit toggled from code 0,
read as period steps) found three causes. First, the kit's corner shift of the threshold depends
on W and L, and its bins are stitched at W 0.55 and 1.0 um and at L 0.25, 0.5 and 1 um, so devices
of other lengths, or a pair across a bin edge, follow the corners apart; a gate-charge deck put
the pair-to-unit ratio within 0.5% over the three corners only for widths inside one bin at
L 0.5-0.6. Second, a minimum inverter lets its control node follow the ring by ~45 mV at ss_hot:
with minimum drivers a pair of L 0.55 read 0.97 / 0.89 of its width share at tt / ss_hot, and with
ideal drivers 1.02 / 1.03. Third, a ring node one pair lighter than the others weighed 2.6 / 3.7%
more at tt / ss_hot (2 fF on each node in turn), worth 0.5-1 LSB at the carries into bits 4 to 7,
which cannot spread their one and two units evenly. Fix: every device at L 0.55 and W 0.58-0.735, bits 4 to 7 as 1, 2, 4 and 8 units of
16 LSB, bits 0 to 3 and DITHER as width-difference pairs against a unit, bit 3 as two pairs so that
every node carries two pairs and five units, and every control driven by four minimum inverters in
parallel.

**100 fF on each control misread the pairs.** With minimum drivers, 100 fF on every control node
settles over ~3 ns at ss_hot, and the 8 ns start of the deck read the 1 LSB pair at 1.52 of its
share against 0.91 without it. Fix: stronger drivers, no capacitor.

**The first balanced array put half an LSB on the single bits' carries.** With pairs of 0.04, 0.08,
0.16 and 2 × 0.16 um over the unit, the development deck's carry sweep read 0.70 / 0.57 LSB at tt /
ss_hot (127 → 128), every carry into bits 4 to 7 short by 0.4-0.7 LSB at both corners alike: the
pairs weighed 0.4 LSB too much against the units. Fix: bit 2's and bit 3's pairs 0.155 um over the
unit.

**The array of one length follows the corners, and cold slow silicon reads 0.64 LSB (open).** The
array of commit a45eaa1 reads fine DNL 0.370 / 0.345 / 0.386 LSB at tt / ss_hot / ff_cold (dco bench,
development runs), and the DITHER pair weighs 0.93 / 1.05 / 1.04 mean LSBs at ss_hot, FCW 6 / 7 / 8 (model
bench, development runs of the same commit). The model bench reads 1.397 / 1.569 / 1.518 MHz and
1.60 / 1.69 / 1.66 dB at ss_hot, FCW 6 / 7 / 8, 1.509 MHz and 1.42 dB at tt, FCW 8, and 1.63 / 1.54 /
1.514 MHz and 1.48 / 1.43 / 1.42 dB at ff_cold, FCW 6 / 7 / 8. At ff_cold the DITHER pair reads 1.23
/ 0.94 / 0.77 LSBs of the mid-range step (lock bands 0 / 7 / 12), wider than at the other corners,
where the bench's repeat of the first dither step moved 0.02-0.04 MHz (0.1-0.2 LSB); model_budget_agree
reads 24.2% there against 25. At ss, −40 °C the dco bench reads 0.643 LSB at 127 → 128, with +0.34 at 63 → 64 and -0.34
at 31 → 32: node C weighs ~2% more than A and B there. Bits 4 and 5 (one and two units) cannot be
spread evenly over three nodes, so a node's weight reaches the carries into bits 5 and 7 twice over.
Candidates: an 8-LSB unit (L 0.3, W 0.6, bit 3 single and three pairs), which halves that term but
cost 1% more of the top code in a development deck, or a node weight made equal at every temperature.
The top code falls 4.4 / 4.6 / 4.6% (1.245 / 1.033 GHz at tt / ss_hot against 1.303 / 1.083 in the
dco bench, 1.542 against 1.616 GHz at ff_cold in a development deck), because each pair keeps a unit
inverted.

**The new array moved ff_cold's band, and its band memory doubled (open).** On the array of one
length the dco bench holds band 12 at ff_cold (band 11 before) and reads the band reached from band
13 and from band 11 at 790.97 / 791.14 MHz 40 ns after the change: -0.173 MHz against the 0.1 of
dco_band_memory (development run of commit 29486b1), where the earlier array read -0.068 MHz in band
11 (CI run of commit 5e8b5ab); ss_hot reads -0.086 MHz and tt -0.047 MHz. The memory left after R33
is the bias's: a band change kicks VBP through the P tails' gate-drain capacitance and its 14.4 pF
holds the kick. Not fixed in this issue; the row is listed.

**The loop bench holds one cycle fewer at ss_hot on the new array (open).** The same commit's loop
bench at ss_hot tunes band 26 at FINE 110.7 (LSB 0.460 MHz, α 508, ρ 111), and after the step's
second edge the phase error sits on one TDC level (-242, about 0.12 UI) for five cycles before it
moves, so it re-enters 1/16 UI after edge 29 and holds 11 cycles against 12 (12 on the earlier
array). tt holds 11 as before and ff_cold 15 (development runs of commit 29486b1). The loop rows
were already listed for tt (attempts A1-A5, B1-B4).

## The TDC's codes as the top drives it (issue 32)

**The model bench's TDC was near uniform; the TDC as the top drives it was not.** The model
bench's TDC deck drove CKVP from an ideal 30 ps pulse and placed the model's taps at the lines'
crossings with one offset for all, and the tdc bench's DNL (0.17-0.19 LSB) was of those crossings.
Driven as the top drives it (the DCO's P0 through the predictor's SEL mux, FREFD through its dummy
mux, benches/model/tdc_code.spice), the codes at ss, −40 °C were 3.0 / 0.2 / 0.5 / 0.2 steps wide in
turn (DNL 2.05-2.15 LSB), FREF just after the sampler's boundary read code 0, and the model read
3.044 / 2.053 / 1.579 MHz at FCW 6 / 7 / 8 there (model bench, development runs of commit f6176ea).
Two causes, found with a fast copy of the deck (the predictor fed by ideal-edged phases through
400 ohm) and confirmed on the deck itself:
- tdc_split's two paths answered CKVP's own, slow edge differently: the transmission-gate path came
  ~20 ps after the inverter path at ss, −40 °C (5 ps at tt, 2 ps with the ideal edge), so line A lagged
  line Abar by 26-36 ps and the FA taps crossed at 0.35 V or 1.2 V.
- Every sense stage sat on one tail node, which falls from VDD when FREFD rises, and a stage starts
  to resolve when that node passes its pair's crossing less a threshold. The FB pairs cross at
  ~1.45 V and the FA pairs near 0.9 V, so the FB taps resolved ~0.8 steps earlier than the FA taps at
  every corner, with ideal edges too (codes 1.8 / 0.2 steps wide in the fast deck at tt).
Fix (blocks/tdc.spice, xschem/tdc_split.sch): an input inverter in tdc_split, so both paths start
from its edge (the sampler's replicas carry the same cell), the extra 2.5 fF moved from da to db;
the FA and FB stages on tails of their own, TB with 7 tails against TA's 16, so that the FB stages
start with the FA ones (TB with 8 tails and 10 fF more did as well; 6 and 5 tails over-corrected at
ss_hot). Cross-coupled keepers on every line stage were tried in the fast deck and not kept: they
slowed the line by 9-12% (the ss_hot step over 25 ps) and did not remove the lines' alternating lag,
which comes from rise and fall differing (+8 to +10 ps at ss, −40 °C, −5 to −9 ps at ss_hot).

**The TDC had no look-back.** Placed in the sampler's frame, the first tap of the mended TDC lay
about one step after the SEL edge (offset −1.04 taps at tt, −0.53 at ss_hot), where the logic's
documents took 5.28 taps. With TDC_OFS set to that offset the rtl bench's band step in TRACK (T18)
lost LOCKED: its probes move the phase by up to ~0.1 UI and read misses below the SEL edge. Fix: four
more inverters in the flops' clock (XCD1-XCD4), ~6.1-7.0 steps at every corner, so the first tap
sits 5.2-6.5 steps before the SEL edge. TDC_OFS is 1520 (5.94 taps): the middle of the span (5.84)
left three codes of the rtl bench's ss_hot case (T2) within a quarter sixth of the SEL edge.

**A gain calibration case four cycles over its budget (listed; traced under issue 36 below).** With the TDC's new figures
in the gaincal bench (ff_cold 14.5 ps, 5.93 taps), fcw6_ff_rp025_s102 needs two slide re-commands
and 474 cycles against 470; 14.1 ps or 5.32 taps alone pass. It is kept as a listed miss of that
bench (pending: gaincal_cycles; issue 36 below).

**The sweep misread the ring's period at ss_hot, FCW 6.** The first deck paused at 16 ns, where the
ring's period still read 0.8% long, so FREF's edges slid 38 ps a sample and wrapped through the
period. Fix: the pause at 24 ns, the period from the last six edges, and samples outside the placed
window dropped, so that a misread fails the run.

**model_agreement at ss_hot reads worse on the mended TDC (traced under issue 36 below: the bench's start of the model).** With the loop bench giving the
logic the TDC's offset in the sampler's frame and the model its measured taps, the TDC before this
issue reads 34.3% at ss_hot (development run on its blocks, commit f6176ea) and the mended TDC
39.3%, with 28.4 / 10.4% at tt / ff_cold (development runs on the blocks of commit 09ef224): 15%
worse at ss_hot, over the tenth that issue 32 allows a circuit change. The transistors read the
0.13 UI step as -0.107 UI for its first six edges, the model as -0.141. The change is kept because
the same runs meet loop_lock_tt, loop_lock, ref_spur and power (13 / 15 / 16 cycles held, -60.4 /
-55.1 / -55.4 dBc, 7.75 mW at tt), and because without the flops' clock delay the logic loses lock
in its band step; most of the move from the old bench's 20.6% is the bench's (34.3% on the old TDC).
The cause of the smaller step on the transistors was not traced in issue 32.

## The loop model's start and the gain calibration's range (issue 36)

**The loop model started two TDC codes from the transistors.** The loop bench started the loop
model at the phase error of the transistors' first edge in lock (FREF edge 11), and that value is
0 at every corner: it is what the logic's monitor shows on that edge, not a reading of its code
(code 10 at ss_hot, which the logic reads as +0.0104 UI on the next edges). Traced with a loop run
at ss_hot that saved FREFD, CKVP and both TDC lines (signoff's ngspice settings, schematic, commit
3fd7836): on all 45 FREF edges the code read is the one that the model bench's TDC deck gives for
FREFD's delay after CKVP (two edges within 1 ps of a threshold), so the TDC reads in the loop as
the deck measured it, and the model's taps are right. Before the step FREFD sat 37.7 ps before
CKVP, 50.6 ps after the sampler's boundary (phase error +0.043 UI, 2.4 ps above code 10's lower
threshold); the model, placed at 0, sat two codes higher, and read the 0.13 UI step from code 12
to 19 where the transistors went from 10 to 16 (−0.160 against −0.103 UI on the step's edge).
A sweep of the model's start over the same run read 14.9-17.0 % of disagreement between +0.035
and +0.050 UI and 47.6 % at 0. Fix (benches/loop/runs.py, loop.fref_phase): the deck saves FREFD
and CKVP, and the model starts at the phase read from them against the TDC deck's boundary;
the code read on that edge must match the deck's thresholds within one, or the run fails.
model_agreement 30.95 / 17.04 / 17.27 % at tt / ss_hot / ff_cold (loop bench under signoff sim,
development runs of commit 3fec720; CI run of commit 7f7cbe7: 29.5 / 47.6 / 8.7 %), review_case5
84.6 / 43.6 / 55.6 %. tt still misses: its transistors read the step one tap larger for six edges
and recover faster than the model; not traced here.

**The gaincal bench carried a TDC offset that no deck gives.** Its ff_cold figures (14.5 ps, 5.93
taps) were not those of any run of the TDC deck. The bench now carries the model bench's figures at
the lock band, per corner and FCW (CI run of commit 3fec720: ff_cold 14.5 / 14.6 ps and 5.32 taps at
FCW 8 / 6, tt 5.51 / 6.13 taps, ss_hot 6.17 / 6.19), and every case meets its 470 cycles (at most
452). The loop bench's own deck, which runs at the band its guess gives rather than the lock band,
reads 14.4 / 14.5 ps and 5.37 / 5.40 taps at ff_cold (development runs with signoff's ngspice
settings), and on those figures fcw6_ff_rp025_s100 takes 475 cycles.

**At FCW 6, ff_cold a slide of a sixth a cycle can run off the TDC's end (open, listed).** The TDC
reads 32 − 5.40 = 26.6 taps, 1.39 sixths, past the SEL edge there (N6 19.2). In step 2 of the gain
calibration, with the slide forced to a sixth a cycle, the first three edges of the gross check
land past the last tap (code 32, a miss) and enter its sum at the sampler's mid-bin, 0.7 sixth off,
so the correction lands at 0.114 sixth a cycle, below the window's 1/8, and a second re-command
costs 32 cycles (475 against 443 for the same case on the model bench's figures). The logic's
TDC_OFS from 1500 to 1570 leaves one ff case at 474-475 cycles each on the loop deck's figures, and
a grid of 35 TDC figures about ff_cold's (14.0-14.8 ps, 4.8-6.0 taps) five with one case over 470.
The TDC before issue 32, as the deck reads it at ff_cold (14.7 ps, its first tap 0.33 steps after
the boundary), passes every case, having 1.71 sixths past the edge; the look-back that the band
step needs (issue 32) takes those taps. More taps, or a gross check that waits for a decided code,
would give the calibration its margin; neither is done in issue 36 (pending: gaincal_margin).

**The loop locks one to one and a half steps before mid-sixth.** The loop bench gives the logic
TDC_OFS as the deck's first-tap place, so a FREF on the boundary reads about TDC_OFS + 1/2, and with
the half tap that centres the quantiser the logic's fraction reads one step large: at ss_hot the
logic's phase error turns from +0.0104 UI (code 10) to -0.0085 UI (code 11) at tap 10's threshold,
FREFD 69 ps after the sampler's boundary, 35 ps (1.5 steps) before mid-sixth's 104 ps (TDC deck of
the traced run). The model shares the logic and the offset, so model_agreement does not see it; not
changed in issue 36 (pending: lock_place).

