* ==================================================================================================
* predictor.spice
* Sampler, phase predictor, SEL mux and dummy mux
* ==================================================================================================
* FREF reaches FREFD through a dummy of the SEL mux path. Each of P0, P1, P2 reaches the sampler
* through a replica of that path and of the TDC's input (tdc_split, line stage 0), whose outputs
* pd_k and pd_(k+3) stand for P_k and P_(k+3) = not P_k as a0 and b0 do in the TDC. Sampler, TDC
* and retimer (clocked by CKVD, CKVBD from pd0, pd3) so see FREF in one frame (review case 4).
* Sense amplifier k sets s_k = 1 when P_k is high at the sampler clock's rise. FREF in sixth j
* gives s0 s1 s2 = 100, 110, 111, 011, 001, 000 for j = 0..5, decoded to BIN (BIN0 = LSB). BIN
* holds while FREFD is high and reads 6 while it is low.
* Replicas 1 and 2 are gated by TDC_EN as CKVP is, to stop their switching outside the window.
* BIN then needs TDC_EN high from at least T_V/2 before FREF, which the window's 1-2 T_V lead
* gives; TDC_EN is forced on outside TRACK.
* Measured with pred_sweep (0.8 GHz unless noted), before the sense stage had its keepers:
*   sampler against the bench's copy of the TDC input, P0 rise / fall: 0 / -3 ps tt, 0 / -6 ps
*   ff_cold, 0 / 0 ps ss_hot (3 ps steps)
*   BIN with FREF 13 ps either side of each boundary: right at the boundaries of sixths 0, 1, 2;
*   the boundaries of sixths 3, 4, 5 come from the fall of P0, P1, P2, which crosses ~42 ps sooner
*   than a rise (tt), so there BIN moves on early, by up to ~55 ps at tt (errors at 0.6 and 0.8 GHz)
*   BIN holds from FREFD + 0.6 ns to + 4.8 ns with FREF at 100 MHz and the phases running (tt)
*   supply current 586 uA at tt with TDC_EN open 4 T_V of every 10 ns; CKVP stays below 1 mV
*   while TDC_EN is low
* Measured with pred_boundary (0.8 GHz), keepers in: FREFD to the last BIN crossing
*   corner    own boundary from the frame's   30 ps from one    +-2 ps of one    on one (0.03 ps)
*   tt        +9 ps rises, -42 ps falls       0.37-0.54 ns      0.37-0.62 ns     0.42-0.84 ns
*   ss_hot    +11 ps rises, -37 ps falls      0.49-0.69 ns      0.49-0.82 ns     0.51-1.11 ns
*   ff_cold   +8 ps rises, -37 ps falls       0.30-0.44 ns      0.30-0.48 ns     0.30-0.62 ns
* BIN is therefore not settled within 0.3 T_V at any corner, even 30 ps from a boundary: the clock
* buffer alone takes 0.17 ns (tt) to keep the TDC's frame, and the decoder follows a clear decision
* by 0.1-0.2 ns. The retimer's bin latches close at CKR, at least 1.2 T_V after FREFD, and its bench
* takes a BIN as late as FREFD + 1 ns at 0.8 GHz with one CKR and BINL right. A decision within
* ~0.1 ps of a boundary can still come later than that, so the logic must treat a BIN that is not
* settled by CKR as a missed prediction.
.subckt predictor VDD VSS P0 P1 P2 P3 P4 P5 FREF SEL0 SEL1 SEL2 TDC_EN BIN0 BIN1 BIN2 CKVP FREFD CKVD CKVBD

* select complements
XS0 SEL0 sb0 VDD VSS inv            ; unit: static select, slope not critical
XS1 SEL1 sb1 VDD VSS inv            ; unit
XS2 SEL2 sb2 VDD VSS inv            ; unit
Csb0 sb0 VSS 3.5f                   ; wire: 2 fF + 0.5 fF x 3
Csb1 sb1 VSS 3f                     ; wire: 2 fF + 0.5 fF x 2
Csb2 sb2 VSS 2.5f                   ; wire: 2 fF + 0.5 fF x 1

* SEL mux
XM10 P0 P1 SEL0 sb0 m01 VDD VSS tgmux2    ; level 1, P0/P1
XM11 P2 P3 SEL0 sb0 m23 VDD VSS tgmux2    ; level 1, P2/P3
XM12 P4 P5 SEL0 sb0 m45 VDD VSS tgmux2    ; level 1, P4/P5
XM20 m01 m23 SEL1 sb1 m03 VDD VSS tgmux2  ; level 2, P0..P3
XM21 m45 m45 SEL1 sb1 m45b VDD VSS tgmux2 ; level 2: P4/P5 also pass three switches
XM30 m03 m45b SEL2 sb2 msel VDD VSS tgmux2 ; level 3 (SEL 6, 7 give P4, P5; the logic never sends them)
Cm01 m01 VSS 2.5f                   ; wire: 2 fF + 0.5 fF x 1
Cm23 m23 VSS 2.5f
Cm45 m45 VSS 3f                     ; wire: 2 fF + 0.5 fF x 2 (both inputs of XM21)
Cm03 m03 VSS 2.5f
Cm45b m45b VSS 2.5f
Cmsel msel VSS 2.5f

* TDC_EN gate and CKVP driver
* TDC_EN low holds CKVP low. The window opens 1-2 T_V before FREF, so an edge made by the
* opening itself leaves the TDC line before FREFD samples it.
XG msel TDC_EN ckvn VDD VSS nand2   ; phase on the fast input A
Cckvn ckvn VSS 2.5f
XGD ckvn CKVP VDD VSS inv m=2       ; m=2: the TDC's tdc_split input and wire in ~30 ps
XGL CKVP nc_gl VDD VSS inv          ; dummy load: equals XK0 on FREFD

* dummy mux: FREF to FREFD
XD1 FREF fd1 VDD VSS pred_tg        ; as a mux level, switch held on
XD2 fd1 fd2 VDD VSS pred_tg
XD3 fd2 fd3 VDD VSS pred_tg
Cfd1 fd1 VSS 2.5f
Cfd2 fd2 VSS 2.5f
Cfd3 fd3 VSS 2.5f
XDG fd3 VDD frn VDD VSS nand2       ; as XG, enable tied high
Cfrn frn VSS 2.5f
XDD frn FREFD VDD VSS inv m=2       ; as XGD: FREFD carries the TDC's clock input and XK0

* sampler clock
XK0 FREFD ckb VDD VSS inv           ; unit: fan-out 2 into XK1
Cckb ckb VSS 2.5f
XK1 ckb cks VDD VSS inv m=2         ; m=2: three sense clocks and the load below
Ccks cks VSS 3.5f                   ; wire: 2 fF + 0.5 fF x 3
* The retimer's copy of this buffer (XDKL) models six flop clocks (~22 um of gate): 13.5 um more
* than the three sense clocks, ~17 fF. The further 3.5 fF delays the sampler clock as the TDC's
* heavier tree delays its own, so the two decide on FREF alike.
Ccksl cks VSS 20.5f

* phase replicas: P_k through three switches, gate, driver, tdc_split and line stage 0
XR01 P0 r01 VDD VSS pred_tg
XR02 r01 r02 VDD VSS pred_tg
XR03 r02 r03 VDD VSS pred_tg
XR0G r03 VDD r0n VDD VSS nand2      ; as XG, never gated: pd0, pd3 make CKVD, CKVBD
XR0D r0n r0c VDD VSS inv m=2        ; as XGD
XR0S r0c r0a r0b VDD VSS tdc_split  ; as the TDC's XS
XR0A r0a pd0 VDD VSS tdc_stage      ; as XLA0: pd0 follows P0
XR0B r0b pd3 VDD VSS tdc_stage      ; as XLB0: pd3 follows P3 = not P0

XR11 P1 r11 VDD VSS pred_tg
XR12 r11 r12 VDD VSS pred_tg
XR13 r12 r13 VDD VSS pred_tg
XR1G r13 TDC_EN r1n VDD VSS nand2  ; gated as XG: pd1, pd4 rest while TDC_EN is low
XR1D r1n r1c VDD VSS inv m=2
XR1S r1c r1a r1b VDD VSS tdc_split
XR1A r1a pd1 VDD VSS tdc_stage
XR1B r1b pd4 VDD VSS tdc_stage

XR21 P2 r21 VDD VSS pred_tg
XR22 r21 r22 VDD VSS pred_tg
XR23 r22 r23 VDD VSS pred_tg
XR2G r23 TDC_EN r2n VDD VSS nand2  ; gated as XG
XR2D r2n r2c VDD VSS inv m=2
XR2S r2c r2a r2b VDD VSS tdc_split
XR2A r2a pd2 VDD VSS tdc_stage
XR2B r2b pd5 VDD VSS tdc_stage

* replica loads
* rKc: 3 fF of wire and 2.5 fF for XGL's gate, as on CKVP. rKa, rKb: 3 fF of wire and 0.7 fF for
* the TDC's dummy flop input. pd: the TDC's 4 fF of wire on a0, its next stage (13 fF) and second
* flop input (0.7 fF); pd0 and pd3 carry the CKVD taps (2.5 fF) in place of part of it.
Cr01 r01 VSS 2.5f
Cr02 r02 VSS 2.5f
Cr03 r03 VSS 2.5f
Cr0n r0n VSS 2.5f
Cr0c r0c VSS 5.5f
Cr0a r0a VSS 3.7f
Cr0b r0b VSS 3.7f
Cr11 r11 VSS 2.5f
Cr12 r12 VSS 2.5f
Cr13 r13 VSS 2.5f
Cr1n r1n VSS 2.5f
Cr1c r1c VSS 5.5f
Cr1a r1a VSS 3.7f
Cr1b r1b VSS 3.7f
Cr21 r21 VSS 2.5f
Cr22 r22 VSS 2.5f
Cr23 r23 VSS 2.5f
Cr2n r2n VSS 2.5f
Cr2c r2c VSS 5.5f
Cr2a r2a VSS 3.7f
Cr2b r2b VSS 3.7f
Cpd0 pd0 VSS 15.2f
Cpd3 pd3 VSS 15.2f
Cpd1 pd1 VSS 17.7f
Cpd4 pd4 VSS 17.7f
Cpd2 pd2 VSS 17.7f
Cpd5 pd5 VSS 17.7f

* CKVD, CKVBD: pd0 and pd3 buffered
XV0 pd0 ckvd_n VDD VSS inv          ; unit: the least load on the sampled node
XV0D ckvd_n CKVD VDD VSS inv m=4    ; m=4: ~30 fF of retimer and counter clocks and wire
XV3 pd3 ckvbd_n VDD VSS inv         ; as XV0
XV3D ckvbd_n CKVBD VDD VSS inv m=4  ; as XV0D
Cckvd_n ckvd_n VSS 2.5f
Cckvbd_n ckvbd_n VSS 2.5f

* sampler
* Each output carries one unit inverter, as the TDC flop's latch loads its sense stage, so both
* decide with one aperture and the decoder's load stays off the regenerating nodes.
* pred_sense has the TDC flop's keepers: without them a phase edge inside the aperture cut off the
* input device of the side that had begun to fall, and both outputs sat near 0.9 V for up to 1 ns.
XF0 pd0 pd3 cks q0 qb0 VDD VSS pred_sense
XF1 pd1 pd4 cks q1 qb1 VDD VSS pred_sense
XF2 pd2 pd5 cks q2 qb2 VDD VSS pred_sense
XI0 qb0 s0 VDD VSS inv              ; unit: s0 = P0 high at the sampling edge
XI1 qb1 s1 VDD VSS inv
XI2 qb2 s2 VDD VSS inv
XN0 q0 sn0 VDD VSS inv              ; unit: sn0 = not s0, and equal load on q0
XN1 q1 sn1 VDD VSS inv
XN2 q2 sn2 VDD VSS inv
Cq0 q0 VSS 2.5f                     ; wire: 2 fF + 0.5 fF x 1
Cq1 q1 VSS 2.5f
Cq2 q2 VSS 2.5f
Cqb0 qb0 VSS 2.5f
Cqb1 qb1 VSS 2.5f
Cqb2 qb2 VSS 2.5f
Cs0 s0 VSS 2.5f                     ; wire: 2 fF + 0.5 fF x 1
Cs1 s1 VSS 3.5f                     ; wire: 2 fF + 0.5 fF x 3
Cs2 s2 VSS 2f
Csn0 sn0 VSS 3f                     ; wire: 2 fF + 0.5 fF x 2
Csn1 sn1 VSS 2.5f
Csn2 sn2 VSS 3.5f

* bin decoder: BIN0 for j = 1 (s1 and not s2), 3 (not s0 and s1) or 5 (not s0 and not s2)
XH1 s1 sn2 h1 VDD VSS nand2         ; unit gates: BIN is read ~3 ns after FREFD
XH2 sn0 s1 h2 VDD VSS nand2
XH3 sn0 sn2 h3 VDD VSS nand2
Ch1 h1 VSS 2.5f
Ch2 h2 VSS 2.5f
Ch3 h3 VSS 2.5f
XB0 h1 h2 h3 BIN0 VDD VSS pred_nand3
XB1 sn1 sn2 BIN1 VDD VSS nor2       ; BIN1 = s1 and s2: j = 2, 3
XB2 s0 s1 BIN2 VDD VSS nor2         ; BIN2 = not s0 and not s1: j = 4, 5
.ends predictor
