* ------------------------------------------------------------------------------------------------
* refwatch.spice
* Reference watchdog: CKVD rises counted from each CKR rise
* ------------------------------------------------------------------------------------------------
* Measured with benches/refwatch (CKVD through 400 ohm with 80 ps edges, CKR 0.11..0.47 T_V after a
* CKVD fall, REF_LOST loaded with 20 fF; every clear left the count at zero, no false set over 24
* CKR cycles, sticky through resumed CKR, cleared by CLR):
*   corner    REF_LOST after the last CKR rise (T_V)         supply at 0.8 GHz
*             0.45 GHz   0.8 GHz   top code   0.8, CKR high
*   tt        64.9       65.2      65.7       65.2               63 uA (113 uW)
*   ss_hot    65.0       65.4      65.9       65.4               61 uA (104 uW)
*   ff_cold   64.8       65.1      65.6       65.1               65 uA (124 uW)
* (top code 1.38 / 1.25 / 1.51 GHz). CKR lags FREF by 1.1 to 2.7 T_V, so REF_LOST rises 66 to 69 T_V
* after the last FREF edge.
*
* A ripple count of CKVD rises is cleared at every CKR rise. The 64th rise after a clear sets bit 6,
* which sets the REF_LOST latch; only CLR clears the latch, and CLR overrides a bit 6 still set.
* The clear runs from the CKR rise to the next CKVD fall, where a flop sees CKR high. The retimer
* moves CKR only on CKVD falls, so the clear always spans one count edge and is released half a
* period from the next: a clear never races the count, and a CKR that stops high is still caught.
* In normal operation the count stays below 17, so stages 5 and 6 never toggle.
.subckt refwatch VDD VSS CKVD CKR CLR REF_LOST

* CKVD buffer
XCK1 CKVD ckn VDD VSS inv                   ; unit: one unit load on CKVD
XCK2 ckn ck0 VDD VSS inv m=2                ; bit 0 clock and the flop's CKB, 3.8 um of gate
C_ckn ckn VSS 3f
C_ck0 ck0 VSS 3f

* clear from the CKR rise to the next CKVD fall
* The C2MOS flop is used for its static output: a TSPC output held high dips at each clock
* edge, and here that dip would reach the clear while CKR is high.
XCR CKR ckr_n VDD VSS inv                   ; unit: one unit load on CKR
XF ckr_n ckn ck0 seen VDD VSS cnt_cap       ; CKR at the last CKVD fall
XCL ckr_n seen rst VDD VSS nor2              ; drives the seven stage resets
C_ckr_n ckr_n VSS 3f
C_seen seen VSS 2.5f
C_rst rst VSS 5.5f

* ripple count, stage node s(k) = bit k inverted
* Bit 6 is cleared with the count, so a clear after a gap of 32..63 T_V, whose own rise of s5
* clocks stage 6, leaves it clear.
XS0 ck0 rst s0 VDD VSS cnt_tff             ; the counter's stage, sizes in the leaf
XS1 s0 rst s1 VDD VSS cnt_tff
XS2 s1 rst s2 VDD VSS cnt_tff
XS3 s2 rst s3 VDD VSS cnt_tff
XS4 s3 rst s4 VDD VSS cnt_tff
XS5 s4 rst s5 VDD VSS cnt_tff
XS6 s5 rst s6 VDD VSS cnt_tff
* wire caps: 2 fF + 0.5 fF per fan-out
C_s0 s0 VSS 3f
C_s1 s1 VSS 3f
C_s2 s2 VSS 3f
C_s3 s3 VSS 3f
C_s4 s4 VSS 3f
C_s5 s5 VSS 3f
C_s6 s6 VSS 3f

* REF_LOST latch, CLR first
XB6 s6 bit6 VDD VSS inv                     ; unit
XLS bit6 REF_LOST lost_n VDD VSS nor2       ; unit
XLR CLR lost_n REF_LOST VDD VSS nor2        ; drives the pad buffer and the logic's synchroniser
C_bit6 bit6 VSS 2.5f
C_lost_n lost_n VSS 2.5f
.ends refwatch
