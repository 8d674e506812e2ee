* predictor: sampler + phase predictor with the SEL mux and its dummy.
* FREF passes a dummy of the SEL mux path (three transmission-gate levels, the TDC_EN NAND, the m=2
* driver) to FREFD, which clocks the sampler here and the TDC's flops. Each ring phase P_k passes the
* same replica path to pd_k before the sampler, so the sampler compares phases and FREF delayed alike
* (review: the sampler compared undelayed phases with a delayed FREF, so BIN disagreed with the TDC).
* Sampler: flop k compares pd_k with its complement pd_(k+3) (P_(k+3) = not P_k), s_k = 1 when P_k is
* high at the sampling edge. FREF in sixth j leaves s = 1 for k = j-2, j-1, j and s_(j+1) = 0, so
* BIN = the j with s_j = 1 and s_(j+1) = 0 (BIN0 = LSB). BIN is held by the flops' SR latches from
* their decision to the next FREFD rising edge; with FREF 13 ps from a phase edge the decision and decode
* take 0.6 ns after FREFD at tt (0.83 ns ss_hot, 0.47 ns ff_cold), less with FREF mid-sixth.
* SEL mux: 3 levels of tgmux2, SEL0 first; P4/P5 pass an always-on level-2 switch so every phase sees
* three switches. TDC_EN low holds CKVP low (R8).
* CKVD, CKVBD: the sampler's own replica-delayed P0 and P3 (pd0, pd3, the nodes its flops 0 and 3
* see), buffered for the retimer's clocks and the counter, so these count and retime in the sampler's
* frame (each pd_k carries the same buffer input, so the six replicas stay matched). The retimer
* delays FREFD by a copy of this buffer and of the sampler's clock buffer XK0/XK1 (retimer.spice).
.subckt predictor VDD VSS P0 P1 P2 P3 P4 P5 FREF SEL0 SEL1 SEL2 TDC_EN BIN0 BIN1 BIN2 CKVP FREFD CKVD CKVBD
* --- select complements (SEL is static logic, changes 1-2 ns after FREF)
XS0 SEL0 sb0 VDD VSS inv            $ unit: SEL0 drives 3 muxes, slope not critical
XS1 SEL1 sb1 VDD VSS inv            $ unit
XS2 SEL2 sb2 VDD VSS inv            $ unit
Csb0 sb0 VSS 3.5f                   $ wire: 2 fF + 0.5 fF x 3
Csb1 sb1 VSS 3f                     $ wire: 2 fF + 0.5 fF x 2
Csb2 sb2 VSS 2.5f                   $ wire: 2 fF + 0.5 fF x 1
* --- SEL mux: P_SEL -> msel
XM10 P0 P1 SEL0 sb0 m01 VDD VSS tgmux2    $ level 1, P0/P1
XM11 P2 P3 SEL0 sb0 m23 VDD VSS tgmux2    $ level 1, P2/P3
XM12 P4 P5 SEL0 sb0 m45 VDD VSS tgmux2    $ level 1, P4/P5
XM20 m01 m23 SEL1 sb1 m03 VDD VSS tgmux2  $ level 2, P0..P3
XM21 m45 m45 SEL1 sb1 m45b VDD VSS tgmux2 $ level 2, P4/P5 through one switch either way: three switches on every path
XM30 m03 m45b SEL2 sb2 msel VDD VSS tgmux2 $ level 3 (SEL 6, 7 give P4, P5; the logic never sends them)
Cm01 m01 VSS 2.5f                   $ wire: 2 fF + 0.5 fF x 1
Cm23 m23 VSS 2.5f
Cm45 m45 VSS 3f                     $ wire: 2 fF + 0.5 fF x 2 (both inputs of XM21)
Cm03 m03 VSS 2.5f
Cm45b m45b VSS 2.5f
Cmsel msel VSS 2.5f
XG msel TDC_EN ckvn VDD VSS nand2   $ gate: TDC_EN low holds ckvn high, CKVP low; the phase on the fast input A
Cckvn ckvn VSS 2.5f
XGD ckvn CKVP VDD VSS inv m=2       $ m=2 driver: the TDC's m=4 input inverter and wire in ~30 ps
XGL CKVP nc_gl VDD VSS inv          $ dummy load: equals XK0 on FREFD, so CKVP and FREFD drivers see one load
* --- dummy mux: FREF -> FREFD through the same path, switches held on the A input
XD1 FREF VSS VSS VDD fd1 VDD VSS tgmux2   $ replica of level 1 (A on, B off and grounded)
XD2 fd1 VSS VSS VDD fd2 VDD VSS tgmux2    $ replica of level 2
XD3 fd2 VSS VSS VDD fd3 VDD VSS tgmux2    $ replica of level 3
Cfd1 fd1 VSS 2.5f
Cfd2 fd2 VSS 2.5f
Cfd3 fd3 VSS 2.5f
XDG fd3 VDD frn VDD VSS nand2       $ replica of the TDC_EN gate, enable tied high
Cfrn frn VSS 2.5f
XDD frn FREFD VDD VSS inv m=2       $ m=2 driver, as XGD: FREFD carries the TDC's m=4 clock input and XK0
* --- sampler clock: two inversions, as the TDC's clock tree (XC0, XC1..4), at about its fan-outs
XK0 FREFD ckb VDD VSS inv           $ unit, on XK1 (m=2) only: fan-out 2
Cckb ckb VSS 2.5f
XK1 ckb cks VDD VSS inv m=2         $ m=2: six flop clocks (~35 fF), per unit as a TDC branch (m=4, ten flops)
Ccks cks VSS 5f                     $ wire: 2 fF + 0.5 fF x 6
* --- phase replicas: P_k -> pd_k through the mux path (three switches, NAND, m=2 driver, its loads) and
* then the TDC's input to t0 (inv m=4, one line stage): the sampler sees each phase as the TDC sees CKVP
XR01 P0 VSS VSS VDD r01 VDD VSS tgmux2
XR02 r01 VSS VSS VDD r02 VDD VSS tgmux2
XR03 r02 VSS VSS VDD r03 VDD VSS tgmux2
XR0G r03 VDD r0n VDD VSS nand2
XR0D r0n r0c VDD VSS inv m=2       $ as XGD
XR0L r0c nc_r0 VDD VSS inv          $ dummy load, as XGL
XR0I r0c r0i VDD VSS inv m=4        $ as the TDC's XD0
XR0S r0i pd0 VDD VSS tdc_stage      $ as the TDC's first line stage XL0 (pd0 as its tap t0)
XR11 P1 VSS VSS VDD r11 VDD VSS tgmux2
XR12 r11 VSS VSS VDD r12 VDD VSS tgmux2
XR13 r12 VSS VSS VDD r13 VDD VSS tgmux2
XR1G r13 VDD r1n VDD VSS nand2
XR1D r1n r1c VDD VSS inv m=2
XR1L r1c nc_r1 VDD VSS inv
XR1I r1c r1i VDD VSS inv m=4
XR1S r1i pd1 VDD VSS tdc_stage
XR21 P2 VSS VSS VDD r21 VDD VSS tgmux2
XR22 r21 VSS VSS VDD r22 VDD VSS tgmux2
XR23 r22 VSS VSS VDD r23 VDD VSS tgmux2
XR2G r23 VDD r2n VDD VSS nand2
XR2D r2n r2c VDD VSS inv m=2
XR2L r2c nc_r2 VDD VSS inv
XR2I r2c r2i VDD VSS inv m=4
XR2S r2i pd2 VDD VSS tdc_stage
XR31 P3 VSS VSS VDD r31 VDD VSS tgmux2
XR32 r31 VSS VSS VDD r32 VDD VSS tgmux2
XR33 r32 VSS VSS VDD r33 VDD VSS tgmux2
XR3G r33 VDD r3n VDD VSS nand2
XR3D r3n r3c VDD VSS inv m=2
XR3L r3c nc_r3 VDD VSS inv
XR3I r3c r3i VDD VSS inv m=4
XR3S r3i pd3 VDD VSS tdc_stage
XR41 P4 VSS VSS VDD r41 VDD VSS tgmux2
XR42 r41 VSS VSS VDD r42 VDD VSS tgmux2
XR43 r42 VSS VSS VDD r43 VDD VSS tgmux2
XR4G r43 VDD r4n VDD VSS nand2
XR4D r4n r4c VDD VSS inv m=2
XR4L r4c nc_r4 VDD VSS inv
XR4I r4c r4i VDD VSS inv m=4
XR4S r4i pd4 VDD VSS tdc_stage
XR51 P5 VSS VSS VDD r51 VDD VSS tgmux2
XR52 r51 VSS VSS VDD r52 VDD VSS tgmux2
XR53 r52 VSS VSS VDD r53 VDD VSS tgmux2
XR5G r53 VDD r5n VDD VSS nand2
XR5D r5n r5c VDD VSS inv m=2
XR5L r5c nc_r5 VDD VSS inv
XR5I r5c r5i VDD VSS inv m=4
XR5S r5i pd5 VDD VSS tdc_stage
Cr01 r01 VSS 2.5f
Cr02 r02 VSS 2.5f
Cr03 r03 VSS 2.5f
Cr0n r0n VSS 2.5f
Cr0c r0c VSS 3f                     $ wire: 2 fF + 0.5 fF x 2
Cr0i r0i VSS 2.5f
Cr11 r11 VSS 2.5f
Cr12 r12 VSS 2.5f
Cr13 r13 VSS 2.5f
Cr1n r1n VSS 2.5f
Cr1c r1c VSS 3f
Cr1i r1i VSS 2.5f
Cr21 r21 VSS 2.5f
Cr22 r22 VSS 2.5f
Cr23 r23 VSS 2.5f
Cr2n r2n VSS 2.5f
Cr2c r2c VSS 3f
Cr2i r2i VSS 2.5f
Cr31 r31 VSS 2.5f
Cr32 r32 VSS 2.5f
Cr33 r33 VSS 2.5f
Cr3n r3n VSS 2.5f
Cr3c r3c VSS 3f
Cr3i r3i VSS 2.5f
Cr41 r41 VSS 2.5f
Cr42 r42 VSS 2.5f
Cr43 r43 VSS 2.5f
Cr4n r4n VSS 2.5f
Cr4c r4c VSS 3f
Cr4i r4i VSS 2.5f
Cr51 r51 VSS 2.5f
Cr52 r52 VSS 2.5f
Cr53 r53 VSS 2.5f
Cr5n r5n VSS 2.5f
Cr5c r5c VSS 3f
Cr5i r5i VSS 2.5f
Cpd0 pd0 VSS 3.5f                   $ wire: 2 fF + 0.5 fF x 3 (D of flop k, DB of flop k+3, tap XV)
Cpd1 pd1 VSS 3.5f
Cpd2 pd2 VSS 3.5f
Cpd3 pd3 VSS 3.5f
Cpd4 pd4 VSS 3.5f
Cpd5 pd5 VSS 3.5f
* --- CKVD, CKVBD: pd0 and pd3 through a unit inverter and an m=4 driver (~30 fF: the retimer's three
* flop clocks a side, the counter's clock input, wire); pd1, pd2, pd4, pd5 carry a like unit input
XV0 pd0 ckvd_n VDD VSS inv           $ unit: the least load on the sampler's node
XV0D ckvd_n CKVD VDD VSS inv m=4     $ m=4 into ~30 fF: pd0 -> CKVD 104 ps at tt
XV3 pd3 ckvbd_n VDD VSS inv          $ as XV0
XV3D ckvbd_n CKVBD VDD VSS inv m=4   $ as XV0D
XV1 pd1 nc_v1 VDD VSS inv            $ dummy tap: pd1 loaded as pd0
XV2 pd2 nc_v2 VDD VSS inv            $ dummy tap
XV4 pd4 nc_v4 VDD VSS inv            $ dummy tap
XV5 pd5 nc_v5 VDD VSS inv            $ dummy tap
Cckvd_n ckvd_n VSS 2.5f
Cckvbd_n ckvbd_n VSS 2.5f
* --- sampler: flop k decides P_k against its complement P_(k+3)
XF0 pd0 pd3 cks s0 sb0_ VDD VSS senseff
XF1 pd1 pd4 cks s1 sb1_ VDD VSS senseff
XF2 pd2 pd5 cks s2 sb2_ VDD VSS senseff
XF3 pd3 pd0 cks s3 sb3_ VDD VSS senseff
XF4 pd4 pd1 cks s4 sb4_ VDD VSS senseff
XF5 pd5 pd2 cks s5 sb5_ VDD VSS senseff
Cs0 s0 VSS 2.5f
Cs1 s1 VSS 2.5f
Cs2 s2 VSS 2.5f
Cs3 s3 VSS 2.5f
Cs4 s4 VSS 2.5f
Cs5 s5 VSS 2.5f
Csb0_ sb0_ VSS 2.5f
Csb1_ sb1_ VSS 2.5f
Csb2_ sb2_ VSS 2.5f
Csb3_ sb3_ VSS 2.5f
Csb4_ sb4_ VSS 2.5f
Csb5_ sb5_ VSS 2.5f
* --- bin decoder: hb_j = not(s_j and not s_(j+1)) is low in sixth j (j = 0 needs no gate: BIN = 0)
XH1 s1 sb2_ hb1 VDD VSS nand2       $ unit gates: BIN has until ~0.3 ns after FREFD
XH2 s2 sb3_ hb2 VDD VSS nand2
XH3 s3 sb4_ hb3 VDD VSS nand2
XH4 s4 sb5_ hb4 VDD VSS nand2
XH5 s5 sb0_ hb5 VDD VSS nand2
Chb1 hb1 VSS 2.5f
Chb2 hb2 VSS 2.5f
Chb3 hb3 VSS 3f                     $ wire: 2 fF + 0.5 fF x 2 (BIN0, BIN1)
Chb4 hb4 VSS 2.5f
Chb5 hb5 VSS 3f                     $ wire: 2 fF + 0.5 fF x 2 (BIN0, BIN2)
XB0 hb1 hb3 hb5 BIN0 VDD VSS pred_nand3   $ BIN0 = sixth 1, 3 or 5
XB1 hb2 hb3 BIN1 VDD VSS nand2      $ BIN1 = sixth 2 or 3
XB2 hb4 hb5 BIN2 VDD VSS nand2      $ BIN2 = sixth 4 or 5
.ends predictor
