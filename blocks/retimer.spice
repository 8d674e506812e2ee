* ------------------------------------------------------------------------------------------------
* retimer.spice
* FREF retimed to the DCO: CKR and the latched bin
* ------------------------------------------------------------------------------------------------
* Two paths sample the delayed FREFD, one on each CKV edge, and both end on a CKV falling edge:
*   path R: q1 = FREFD at CKV rise, CKR_R = q1 at the next CKV fall (taken for BINL 2, 3)
*   path F: p1 = FREFD at CKV fall, CKR_F = p1 at the next CKV fall (taken for BINL 0, 1, 4, 5)
* The bin picks the path whose first flop is at least T_V/6 from FREF, so the chosen first stage never
* sees FREFD move in its aperture. CKR then changes only on CKV falls, half a period from every count
* change (the counter moves on CKV rises).
* The flops are C2MOS (xschem/ret_dff.sch) with dynamic nodes held at most half a DCO period, which
* the lowest band (0.45 GHz) keeps to 1.1 ns. They do not regenerate: the unselected path can come
* out metastable, and the NAND mux holds it off.
* The bin latches are transparent while FREFD is high and CKR low, and hold from CKR's rise and
* while FREFD is low, when the sampler's decoder reads 6. Each cycle therefore starts on path F, and
* the select moves to path R when BIN settles, normally well before path F's earliest output a
* period after FREF. With both mux inputs low a moving select cannot glitch CKR, and once CKR has
* risen the select no longer moves.
* Frame: CKV and CKVB are the predictor's CKVD and CKVBD, its replica-delayed P0 and P3 buffered
* (XV0/XV0D). The sampler decides FREFD + d_K (its clock buffer XK0/XK1) against pd0, and a first
* flop here decides its D against CKV + d_buf (XV0/XV0D). FREFD reaches both first flops through
* copies of those two buffers (XDK*, XDB*), so the retimer sees FREF where the sampler does.
* Measured on benches/retimer (FREF slid, then jumped by about half a period, over 24 positions of
* one DCO period; no skipped or doubled CKR, BINL right, c_int 1 for BINL 0..3 and 2 for 4, 5):
*   corner    f (GHz)  errors  CKR - FREFD (T_V)  CKR rise to nearest CKV rise (T_V)
*   tt        0.45     0       1.12 .. 2.08       0.37
*             0.8      0       1.30 .. 2.27       0.29
*             1.38     0       1.62 .. 2.60       0.14
*   ss_hot    0.45     0       1.18 .. 2.14       0.34
*             0.8      0       1.42 .. 2.39       0.23
*             1.25     0       1.73 .. 2.71       0.09
*   ff_cold   0.45     0       1.07 .. 2.03       0.39
*             0.8      0       1.22 .. 2.19       0.32
*             1.51     0       1.54 .. 2.52       0.18
* Supply current at 0.8 GHz, tt: 69 uA, and 34 uA into the two clock inputs.
* On benches/retimer/ckr_high.sp (FREFD's fall at every position against its rise, one CKR rise and
* one fall a cycle throughout), CKR's high and low times fall short of FREFD's by at most:
*   corner    high (T_V)   low (T_V)   high / low for FREFD 5 ns high and low (ns)
*                                      0.45 GHz       0.8 GHz
*   tt        0.774        0.878       3.29 / 3.28    4.16 / 3.90
*   ss_hot    0.663        0.905       3.57 / 2.99    4.17 / 3.89
*   ff_cold   0.774        0.874       3.28 / 3.29    4.16 / 3.91
* Only the rise is kept clear of a first flop's aperture, since the bin latches hold the rise's
* path through the fall. FREFD's low time must exceed path F's fall lag (about 2 T_V): with less,
* the latches reopen at the next FREFD rise while the sampler still reads 6, the select moves to
* path F while its output is still high, and CKR carries a runt (0.18 ns with FREFD 4.26 ns low at
* 0.45 GHz, tt).
* On benches/frame at 0.8 GHz, tt: no errors, the chosen first flop 160 ps or more from FREFD,
* and the retimer's FREF 12 ps behind the sampler's.
* Wire caps: 2 fF + 0.5 fF per fan-out.
.subckt retimer VDD VSS FREFD CKV CKVB BIN0 BIN1 BIN2 CKR BINL0 BINL1 BINL2

* clock load balance
* CKVB carries three flops, CKV one flop and the counter's unit clock input; the dummy evens them so
* that the predictor's two m=4 drivers see one load and keep CKVD and CKVBD in step.
XCKL CKV nc_ckl VDD VSS inv m=3     ; dummy: two flop clocks (3.9 um each) less the counter's unit

* FREFD into the sampler's frame
XDK1 FREFD dk1 VDD VSS inv          ; as the predictor's XK0 (unit)
XDK2 dk1 dk2 VDD VSS inv m=2        ; as XK1 (m=2)
XDKL dk2 nc_dkl VDD VSS inv m=10    ; load: the six sampler flop clocks less XDB1's input
C_dk1 dk1 VSS 2.5f
C_dk2 dk2 VSS 5f                    ; as the predictor's cks wire
XDB1 dk2 db1 VDD VSS inv            ; as the predictor's XV0 (unit)
XDB2 db1 fdd VDD VSS inv m=4        ; as XV0D (m=4)
XDBL fdd nc_dbl VDD VSS inv m=4     ; load: CKVD's six unit inputs less the two first-flop D inputs
C_db1 db1 VSS 2.5f
C_fdd fdd VSS 5f                    ; as the top-level CKV wire

* first stage, both alike
XFQ1 fdd CKV q1 VDD VSS ret_dff    ; C2MOS, one local clock inverter: 10 MOS
XFP1 fdd CKVB p1 VDD VSS ret_dff   ; as XFQ1, on CKVB
C_q1 q1 VSS 2.5f
C_p1 p1 VSS 2.5f

* second stage on the CKV fall: half a period (path R) or a full one (path F) to settle
XFR q1 CKVB ckr_r VDD VSS ret_dff  ; as XFQ1
XFF p1 CKVB ckr_f VDD VSS ret_dff  ; as XFQ1
C_ckr_r ckr_r VSS 2.5f
C_ckr_f ckr_f VSS 2.5f

* bin latches, enabled by FREFD high until CKR rises
* A sampler decision that resolves late (FREF within picoseconds of a sixth boundary) moved the
* select after one path's output had risen and before the other's, and CKR rose twice in the tt step
* run. The latches therefore close at CKR's rise, so the select and BINL hold the bin of the path
* that made it. Both paths are safe at the boundaries where the select changes.
XLE1 FREFD fe_b VDD VSS inv         ; unit: FREFD's load as before (one unit input)
XLE2 fe_b CKR fe VDD VSS nor2 m=2   ; m=2: three latch enables
XLE3 fe fen VDD VSS inv m=2         ; m=2: the three complement enables
XL0 BIN0 fe fen BINL0 binlb0 VDD VSS ret_latch  ; one unit input on BIN, unit BINL drive
XL1 BIN1 fe fen BINL1 binlb1 VDD VSS ret_latch  ; as XL0
XL2 BIN2 fe fen BINL2 binlb2 VDD VSS ret_latch  ; as XL0
C_fe_b fe_b VSS 2.5f
C_fe fe VSS 3.5f
C_fen fen VSS 3.5f
C_binlb1 binlb1 VSS 2.5f

* select path R for BINL 2 (010) or 3 (011)
XSEL BINL2 binlb1 sel VDD VSS nor2  ; sel = not BINL2 and BINL1
XSELB sel selb VDD VSS inv          ; unit: one NAND input
C_sel sel VSS 3f
C_selb selb VSS 2.5f

* CKR mux, static NAND-NAND
XMR sel ckr_r mr VDD VSS nand2      ; unit
XMF selb ckr_f mf VDD VSS nand2     ; unit
XMO mr mf CKR VDD VSS nand2         ; unit NAND: CKR's load as before
C_mr mr VSS 2.5f
C_mf mf VSS 2.5f
.ends retimer
