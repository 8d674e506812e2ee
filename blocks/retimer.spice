* retimer: makes CKR from FREFD on a CKV falling edge, choosing by the sampler's bin which CKV edge
* first samples FREFD, so that the sampling flop in use is always >= T_V/6 from FREFD.
*   path R: q1 = FREFD at CKV rise, CKR_R = q1 at the next CKV fall  (used for BINL = 2, 3)
*   path F: p1 = FREFD at CKV fall, CKR_F = p1 at the next CKV fall  (used for BINL = 0, 1, 4, 5)
* Both end on the CKV falling edge, so CKR never races the counter (which moves on CKV rises).
* BIN (valid from ~0.3 ns after the FREFD rise to the next one) passes latches transparent while
* FREFD is high: BINL and the select settle within ~0.5 ns of the FREFD rise, when both paths are
* still low (the earliest path output rises ~0.8 T_V after FREFD), and hold through the paths'
* falling edges. The CKR mux is static NAND-NAND: with both inputs low, a moving select cannot glitch.
* CKR lags FREFD by 1.3..2.7 T_V at tt (0.6..1.2 GHz: CKVD is ~0.5 ns behind P0, FREFD ~0.3 ns behind
* FREF); CKVD rising edges counted between FREF (where the sampler sees it) and the counter's capture
* at CKR: 1 for BINL 0..3, 2 for BINL 4, 5 (c_int; benches/frame).
* Frame: CKV and CKVB are the predictor's CKVD and CKVBD, the sampler's own replica-delayed P0 and P3
* (pd0, pd3) through its buffer XV0/XV0D. The sampler decides FREFD + d_K (its clock buffer XK0/XK1)
* against pd0; a flop here decides its D against CKV + d_buf (XV0/XV0D) + d_ck (the flop's own clock
* inverters). So FREFD reaches the two first-stage flops through copies of those three delays
* (XDK*, XDB*, XDC*): the retimer then sees FREF where the sampler does, and the bin's edge choice
* keeps its full T_V/6. The bin latches take FREFD undelayed (they only need BIN before a path output).
* Leaves: inv, nand2, nor2, latch, dffr. Wire caps: 2 fF + 0.5 fF per fan-out.
.subckt retimer VDD VSS FREFD CKV CKVB BIN0 BIN1 BIN2 CKR BINL0 BINL1 BINL2

* clock loads: CKV carries the path-R flop, a dummy and (at the top) the counter's clock input, three
* unit inputs as CKVB (path-F flop, both path-end flops), so the predictor's two drivers are loaded alike
XCKL CKV nc_ckl VDD VSS inv         $ dummy unit input

* FREFD -> fdd: copies of the sampler's clock buffer, of the CKVD buffer and of a flop's clock inverters
XDK1 FREFD dk1 VDD VSS inv          $ as the predictor's XK0 (unit)
XDK2 dk1 dk2 VDD VSS inv m=2        $ as XK1 (m=2)
XDKL dk2 nc_dkl VDD VSS inv m=10    $ load: the six sampler flop clocks (~22 um of gate) less XDB1's input
C_dk1 dk1 VSS 2.5f
C_dk2 dk2 VSS 5f                    $ as the predictor's cks wire
XDB1 dk2 db1 VDD VSS inv            $ as the predictor's XV0 (unit)
XDB2 db1 db2 VDD VSS inv m=4        $ as XV0D (m=4)
XDBL db2 nc_dbl VDD VSS inv m=2     $ load: CKVD's three unit clock inputs less XDC1's input
C_db1 db1 VSS 2.5f
C_db2 db2 VSS 5f                    $ as the top-level CKV wire
XDC1 db2 dc1 VDD VSS inv            $ as a dffr's first clock inverter
XDC2 dc1 fdd VDD VSS inv            $ as its second
C_dc1 dc1 VSS 2.5f
C_fdd fdd VSS 3f                    $ wire: 2 fF + 0.5 fF x 2 (two flop D inputs)

* first stage: the two samplers of the delayed FREFD, alike
XFQ1 fdd CKV VSS q1 q1b VDD VSS dffr
XFP1 fdd CKVB VSS p1 p1b VDD VSS dffr
* second stage on the CKV falling edge: a full period (path R: half) to resolve metastability
XFR q1 CKVB VSS ckr_r ckr_rb VDD VSS dffr
XFF p1 CKVB VSS ckr_f ckr_fb VDD VSS dffr
C_q1 q1 VSS 2.5f
C_p1 p1 VSS 2.5f
C_ckr_r ckr_r VSS 2.5f
C_ckr_f ckr_f VSS 2.5f

* bin latches, transparent while FREFD is high (EN = FREFD buffered, ENB its complement)
XLE1 FREFD fe_b VDD VSS inv
XLE2 fe_b fe VDD VSS inv m=2
XBI0 BIN0 bin_b0 VDD VSS inv
XBI1 BIN1 bin_b1 VDD VSS inv
XBI2 BIN2 bin_b2 VDD VSS inv
XL0 BIN0 bin_b0 fe fe_b BINL0 binlb0 VDD VSS latch
XL1 BIN1 bin_b1 fe fe_b BINL1 binlb1 VDD VSS latch
XL2 BIN2 bin_b2 fe fe_b BINL2 binlb2 VDD VSS latch
C_fe_b fe_b VSS 3.5f
C_fe fe VSS 3.5f
C_bin_b0 bin_b0 VSS 2.5f
C_bin_b1 bin_b1 VSS 2.5f
C_bin_b2 bin_b2 VSS 2.5f
C_binlb1 binlb1 VSS 2.5f

* select path R for BINL = 2 (010) or 3 (011): sel = not BINL2 and BINL1
XSEL BINL2 binlb1 sel VDD VSS nor2
XSELB sel selb VDD VSS inv
C_sel sel VSS 3f
C_selb selb VSS 2.5f

* CKR = sel ? CKR_R : CKR_F, static NAND-NAND (glitch-free while both inputs are low)
XMR sel ckr_r mr VDD VSS nand2
XMF selb ckr_f mf VDD VSS nand2
XMO mr mf CKR VDD VSS nand2
C_mr mr VSS 2.5f
C_mf mf VSS 2.5f
.ends retimer
