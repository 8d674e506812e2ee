* counter: 6-bit synchronous binary counter of CKV rising edges (mod 64), async reset RST (high),
* captured on CKR rising into RV0..RV5 (LSB first).
* Bit k toggles when Q0 and P_k = Q1...Q(k-1). P_k only changes on the edge where Q0 falls, so it
* has two CKV periods to settle; the one-cycle path is clk->Q0, NAND2 (Q0, P_k), XOR2, flop setup.
* D_k = QB_k xor TB_k, with TB_k = not(Q0 P_k): TB_k = 1 keeps Q_k, TB_k = 0 toggles it.
* (A TG mux steered by TB_k in place of the XOR was slower: its gates load q0/qb0 more than the
* XOR's inverter costs.)
* At the top, CKV is the predictor's CKVD (the sampler's replica-delayed P0, buffered), the clock the
* retimer also samples on, so CKR (launched on CKVD's falling edge) stays half a period from every
* change of the count at every band.
* Leaves: inv, nand2, nor2, xor2, dffr (xschem/). Wire caps: 2 fF + 0.5 fF per fan-out; clock 5 fF.
.subckt counter VDD VSS CKV CKR RST RV0 RV1 RV2 RV3 RV4 RV5

* CKV clock buffer: one unit load on CKVD; x3 drives the six counter flops' clock inverters
XCV1 CKV ckv_n VDD VSS inv
XCV2 ckv_n ckc VDD VSS inv m=3
C_ckv_n ckv_n VSS 2.5f
C_ckc ckc VSS 5f

* counter flops (bit 0 toggles every edge)
XF0 qb0 ckc RST q0 qb0 VDD VSS dffr
XF1 d1 ckc RST q1 qb1 VDD VSS dffr
XF2 d2 ckc RST q2 qb2 VDD VSS dffr
XF3 d3 ckc RST q3 qb3 VDD VSS dffr
XF4 d4 ckc RST q4 qb4 VDD VSS dffr
XF5 d5 ckc RST q5 qb5 VDD VSS dffr

* look-ahead products, two cycles to settle: P2 = q1, P3 = q1 q2, P4 = q1 q2 q3, P5 = q1 q2 q3 q4
XN12 q1 q2 n12 VDD VSS nand2
XN34 q3 q4 n34 VDD VSS nand2
XP3 n12 p3 VDD VSS inv
XP4 n12 qb3 p4 VDD VSS nor2
XP5 n12 n34 p5 VDD VSS nor2

* toggle enables, active low: the one-cycle path starts at q0
XT2 q0 q1 tb2 VDD VSS nand2
XT3 q0 p3 tb3 VDD VSS nand2
XT4 q0 p4 tb4 VDD VSS nand2
XT5 q0 p5 tb5 VDD VSS nand2

* next state: D1 = Q1 xor Q0 = QB1 xor QB0; D_k = QB_k xor TB_k
XX1 qb1 qb0 d1 VDD VSS xor2
XX2 qb2 tb2 d2 VDD VSS xor2
XX3 qb3 tb3 d3 VDD VSS xor2
XX4 qb4 tb4 d4 VDD VSS xor2
XX5 qb5 tb5 d5 VDD VSS xor2

* CKR buffer: one unit load on the retimer's CKR; x2 drives six capture clock inputs
XCR1 CKR ckr_n VDD VSS inv
XCR2 ckr_n ckrc VDD VSS inv m=2
C_ckr_n ckr_n VSS 2.5f
C_ckrc ckrc VSS 5f

* capture flops: the count is stable from ~0.3 ns after a CKV rise; CKR rises after a CKV fall
XR0 q0 ckrc RST RV0 rvb0 VDD VSS dffr
XR1 q1 ckrc RST RV1 rvb1 VDD VSS dffr
XR2 q2 ckrc RST RV2 rvb2 VDD VSS dffr
XR3 q3 ckrc RST RV3 rvb3 VDD VSS dffr
XR4 q4 ckrc RST RV4 rvb4 VDD VSS dffr
XR5 q5 ckrc RST RV5 rvb5 VDD VSS dffr

* wire caps, 2 fF + 0.5 fF per fan-out (fan-out in the comment)
C_q0 q0 VSS 4.5f
* q0: XT2..XT5, XR0
C_qb0 qb0 VSS 3f
* qb0: XF0 D, XX1
C_q1 q1 VSS 3.5f
* q1: XN12, XT2, XR1
C_qb1 qb1 VSS 2.5f
C_q2 q2 VSS 3f
C_qb2 qb2 VSS 2.5f
C_q3 q3 VSS 3f
C_qb3 qb3 VSS 3f
* qb3: XP4, XX3
C_q4 q4 VSS 3f
C_qb4 qb4 VSS 2.5f
C_q5 q5 VSS 2.5f
C_qb5 qb5 VSS 2.5f
C_n12 n12 VSS 3.5f
C_n34 n34 VSS 2.5f
C_p3 p3 VSS 2.5f
C_p4 p4 VSS 2.5f
C_p5 p5 VSS 2.5f
C_tb2 tb2 VSS 2.5f
C_tb3 tb3 VSS 2.5f
C_tb4 tb4 VSS 2.5f
C_tb5 tb5 VSS 2.5f
C_d1 d1 VSS 2.5f
C_d2 d2 VSS 2.5f
C_d3 d3 VSS 2.5f
C_d4 d4 VSS 2.5f
C_d5 d5 VSS 2.5f
.ends counter
