# benches/behavioural: stand-ins and the behavioural loop

One stand-in a transistor block, with the block's subcircuit name and port order, so a deck swaps
a stand-in for its block by including the other file. The DCO, the counter and the divider are
analog behavioural models with no events (they set the settling run's cost); the others use XSPICE
event-driven logic with adc_bridge (threshold VDD/2) and dac_bridge (5 ps edges on timing nets) at
their ports. Stand-ins never go in `blocks/`.

| file | stand-in | figures it assumes until its bench gives them |
|---|---|---|
| bias.spice | VBN 0.92 V, VBP VDD-1.41 V while EN (the bias block's levels at tt) | the stand-in DCO only loads them; the transistor DCO runs from them |
| dco.spice | phase integrator (a 1 F node charged by the frequency); P0..P2 smooth steps of the phase, P3..P5 their complements, exactly T/6 apart, CKV = P0, CKVB = P3, 10-90% edge `edge` | f = 0.45 GHz x 1.07^BAND + 0.35 MHz x (FINE + DITHER) |
| predictor.spice | dummy mux 30 ps to FREFD, six sampler flops, BIN, SEL mux gated by TDC_EN (30 ps) | no metastability |
| tdc.spice | 32 buffers of `tstep` from CKVP, flops at FREFD delayed by `tofs` | step 18.2 ps, offset 85 ps (blocks/tdc.spice at tt) |
| retimer.spice | paths R and F, BINL latched 150 ps after FREFD, CKR by BINL | 20 ps flops |
| counter.spice | master-slave pairs on 1 aF nodes: a whole-number count of CKV rises, captured on CKR, bits mod 64 | RV 13 ps after CKR |
| div2.spice | two latches as the counter's flops: I on CK, Q on CKB | I 21 ps after CKV |
| outbuf.spice | 40 ps, 80 ps edges | |

The logic is `benches/common/logic.spice` (d_cosim of `rtl/adpll_logic.sv` through
`benches/common/logic_cosim.v`, which also writes the monitor log `logic.log`).

## The loop deck
`loop.sp` wires the blocks as `blocks/adpll.spice` does (4 output buffers into 100 fF), FREF
100 MHz, RST_N released at 50 ns, FCW a parameter, supply `{vdd}`. It includes `loop_blocks.inc`,
which `run_loop.sh` writes into the run folder with the model line (only when a transistor block
is in), the leaves, one file a block and the logic:

    benches/behavioural/run_loop.sh                           # all stand-ins, FCW 8, 20 us
    TRANSISTOR=counter benches/behavioural/run_loop.sh        # the counter as transistors
    TRANSISTOR="counter tdc" CORNER=ss TEMP_C=125 VDD=1.71 RUN=build/run_x benches/behavioural/run_loop.sh

Other settings: `RUN FCW TSTOP TRST TFREF RTL_DIR OPEN_LOOP RV_OFS DCO_FSET DCO_TSET DCO_FOFS`
(see the script's head). It prints `lock_us` and `run_s`.

## Review tests
`review.sh r1|r2|r3` runs R1, R2, R3 of `../shared/design-review.md` on this loop and prints the
figures (`loop_check.py` reads the monitor logs). Stand-ins carry no noise, so the runs repeat
exactly.

## Limits
- Each ramp of a dac_bridge is an analog breakpoint. Events alone (the TDC line) cost little.
- The analog DCO places no breakpoints, so `loop.sp` limits the time step to 5 ps.
- XSPICE digital models add `rise_delay`/`fall_delay` (1 ns by default, also in d_dff) to their
  other delays; every model here sets them.
- `d_osc` places its edges with a few ps of error, and `square` puts a breakpoint on every edge of
  its 6f clock; the phase integrator has neither.
