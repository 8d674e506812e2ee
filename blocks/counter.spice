* ============================================================================
* counter.spice
* Mod-64 ripple counter of CKV rises, captured at CKR
* ============================================================================
* Measured with benches/counter/counter.sp (CKV with 8% edges, CKR 210 ps after a CKV fall at tt):
*   corner    counts right to   full ripple, 63 to 0   bit 5 tap margin   RV0 / RV5 after CKR
*   tt        2.4 GHz           848 ps                 349 ps             149 / 791 ps
*   ss_hot    1.8 GHz           1086 ps                360 ps             199 / 1009 ps
*   ff_cold   2.6 GHz (all)     680 ps                 330 ps             109 / 604 ps
* (ripple and margin at 1.4 GHz). Supply current at 0.8 GHz, tt, CKR at a third of CKV: 96 uA.
* The count is a ripple of TSPC toggle stages, so it settles late (the full ripple above) and the
* six bits are captured in three pairs, each pair by a later tap of CKR. RST high sets the count
* to 0, and the first CKV rise after it makes 1. Released while CKV is high, it counts the
* release as a rise.
.subckt counter VDD VSS CKV CKR RST RV0 RV1 RV2 RV3 RV4 RV5

* Stage node s(k) is bit k inverted, and stage k toggles on the rise of s(k-1), the fall of bit k-1.

* CKV buffer
XCV1 CKV ckv_n VDD VSS cnt_inv          ; unit: the one load on CKVD
XCV2 ckv_n ck0 VDD VSS cnt_inv m=2      ; bit 0 clock, about 2.6 um of gate
C_ckv_n ckv_n VSS 2.5f
C_ck0 ck0 VSS 2.5f

* reset
XRB RST rstb VDD VSS cnt_inv            ; unit: bit 0 only

* ripple stages
XS0 ck0 rstb s0 VDD VSS cnt_tff0        ; static reset: ck0 runs through RST
XS1 s0 RST s1 VDD VSS cnt_tff           ; stage sizes in the leaf
XS2 s1 RST s2 VDD VSS cnt_tff
XS3 s2 RST s3 VDD VSS cnt_tff
XS4 s3 RST s4 VDD VSS cnt_tff
XS5 s4 RST s5 VDD VSS cnt_tff

* CKR buffer and capture taps
* Bits 2, 3 are captured two slow inverters after bits 0, 1, and bits 4, 5 two more after, so
* each pair is sampled about as late as the ripple reaches it. Each tap's CKB is its CK through
* one fast inverter: a C2MOS flop closes on CKB falling for one data polarity and on CK rising
* for the other, and a slow CKB ahead of CK would sample a rising bit early.
XCR1 CKR ckr_n VDD VSS cnt_inv          ; unit: one load on the retimer's CKR
XCR2 ckr_n ckr_p VDD VSS cnt_inv m=2    ; two capture clock pairs and the tap chain
XD1 ckr_p ckr_d1 VDD VSS cnt_dly        ; about 130 ps at tt, one ripple stage
XD2 ckr_d1 ckr_p1 VDD VSS cnt_dly
XN1 ckr_p1 ckr_n1 VDD VSS cnt_inv       ; unit: two CKB inputs
XD3 ckr_p1 ckr_d3 VDD VSS cnt_dly
XD4 ckr_d3 ckr_p2 VDD VSS cnt_dly
XN2 ckr_p2 ckr_n2 VDD VSS cnt_inv       ; unit: two CKB inputs

* capture
XC0 s0 ckr_p ckr_n RV0 VDD VSS cnt_cap  ; min flop: 100 MHz, Q = not s0 = bit 0
XC1 s1 ckr_p ckr_n RV1 VDD VSS cnt_cap
XC2 s2 ckr_p1 ckr_n1 RV2 VDD VSS cnt_cap
XC3 s3 ckr_p1 ckr_n1 RV3 VDD VSS cnt_cap
XC4 s4 ckr_p2 ckr_n2 RV4 VDD VSS cnt_cap
XC5 s5 ckr_p2 ckr_n2 RV5 VDD VSS cnt_cap

* wire caps
* 2 fF + 0.5 fF per fan-out (a stage node feeds its own stage, the next stage and a capture flop)
C_s0 s0 VSS 3.5f
C_s1 s1 VSS 3.5f
C_s2 s2 VSS 3.5f
C_s3 s3 VSS 3.5f
C_s4 s4 VSS 3.5f
C_s5 s5 VSS 3f
C_rstb rstb VSS 2.5f
C_ckr_n ckr_n VSS 3.5f
C_ckr_p ckr_p VSS 4f
C_ckr_d1 ckr_d1 VSS 2.5f
C_ckr_p1 ckr_p1 VSS 4f
C_ckr_n1 ckr_n1 VSS 3f
C_ckr_d3 ckr_d3 VSS 2.5f
C_ckr_p2 ckr_p2 VSS 3.5f
C_ckr_n2 ckr_n2 VSS 3f
.ends counter
