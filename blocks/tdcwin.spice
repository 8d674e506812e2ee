* ==============================================================================
* tdcwin.spice   TDC window: CKVD edge count from CKR opens TDC_EN
* ==============================================================================
* Measured, benches/tdcwin/tdcwin.sp: opening before FREFD in T_V, earliest .. latest over the FREF
* phase; every case counts right and closes after CKR, and FORCE holds TDC_EN.
*   corner    FCW 6/7/8 in use (0.6/0.7/0.8 GHz)   0.45 GHz      1.2 GHz       top code
*   tt        0.95..1.86  0.90..1.82  0.86..1.78    1.01..1.93    0.68..1.60    0.60..1.51 (1.38 GHz)
*   ss_hot    0.93..1.85  0.88..1.80  0.84..1.76    1.00..1.92    0.59..1.50    0.54..1.46 (1.25 GHz)
*   ff_cold   0.96..1.87  0.92..1.83  0.88..1.79    1.02..1.94    0.71..1.63    0.58..1.50 (1.51 GHz)
* Supply at 0.8 GHz, tt: 142 uA (256 uW). At the band ends FREF runs at f/FCW; the FCW do not differ.
* The earliest opening falls short of 1 T_V at 0.7-0.8 GHz: the retimer's edge choice follows FREFD
* + 285 ps (the sampler's frame) and the latch adds ~0.1 ns. Opening on the rise before would add
* half a period to both ends.
*
* Edge 1 is the first CKVD rise at which CKR is seen high and was low at the rise before.
* The retimer launches CKR on a CKVD fall, so every rise samples it half a period from its change.
* t2..t4 count the rises since edge 1 as a thermometer cleared by that edge, and t5 takes t(WIN-1),
* so t5 rises at rise WIN. The output latch passes it at the next CKVD fall: opening on a fall
* rather than a rise puts TDC_EN about one T_V ahead of FREFD.
.subckt tdcwin VDD VSS CKVD CKR WIN0 WIN1 WIN2 FORCE TDC_EN

* clock buffer
* ck lags CKVD by four inverters: CKR reaches edge 1 about 0.3 ns after a CKVD fall at ss_hot,
* so the delay is setup margin at the top band; the output latch closes on CKVD itself.
XCK1 CKVD ckn VDD VSS inv                        ; unit: one unit load on CKVD
XCK2 ckn ckd1 VDD VSS inv                        ; unit
XCK3 ckd1 ckd2 VDD VSS inv                       ; unit
XCK4 ckd2 ck VDD VSS inv m=2                     ; five TSPC flops, 20 clock gates
C_ckn ckn VSS 3f
C_ckd1 ckd1 VSS 2.5f
C_ckd2 ckd2 VSS 2.5f
C_ck ck VSS 5f

* CKR edge: startb is low from the CKR rise to edge 1
* c must be the last flop to see a late CKR, so its copy of CKR is delayed past startb:
* a CKR that misses edge 1 then moves every flop to the next rise alike.
XD1 CKR ckr_n VDD VSS win_dly                    ; long channel
XD2 ckr_n ckr_d VDD VSS inv                      ; unit: with XD1, slower than XSB
XC ckr_d ck cb VDD VSS win_tspc                  ; CKR at the last rise, inverted
XSB CKR cb startb VDD VSS nand2                  ; unit
C_ckr_n ckr_n VSS 2.5f
C_ckr_d ckr_d VSS 2.5f
C_cb cb VSS 3f
C_startb startb VSS 4.5f

* thermometer, cleared at edge 1: t_k is high from rise k on
* z3..z5 drive only their own inverters, which carry the next stage and the select mux.
XT2 CKR cb ck t2 VDD VSS win_tspc_nand           ; t2 = startb at the rise
XT3 t2 startb ck z3 VDD VSS win_tspc_nand        ; z3 = not t3
XI3 z3 t3 VDD VSS inv                            ; unit
XT4 t3 startb ck z4 VDD VSS win_tspc_nand        ; z4 = not t4
XI4 z4 t4 VDD VSS inv                            ; unit
XT5 tw startb ck z5 VDD VSS win_tspc_nand        ; z5 = not t5
XI5 z5 t5 VDD VSS inv                            ; unit
C_t2 t2 VSS 2.5f
C_z3 z3 VSS 2.5f
C_t3 t3 VSS 3.5f
C_z4 z4 VSS 2.5f
C_t4 t4 VSS 3.5f
C_z5 z5 VSS 2.5f
C_t5 t5 VSS 2.5f

* t5 takes t(WIN-1), so it rises at rise WIN: WIN2 low gives t2 (WIN 3), else WIN0 picks t3 or t4
* The select sits in a whole-period path ahead of t5, not in the output path.
* WIN1 serves as the complement of WIN2, which holds for the only codes the logic sends (3, 4, 5).
XW0 WIN0 win0b VDD VSS inv                       ; unit: static select
XM1 t3 t4 WIN0 win0b m1 VDD VSS tgmux2
XM2 t2 m1 WIN2 WIN1 tw VDD VSS tgmux2
C_m1 m1 VSS 2.5f
C_tw tw VSS 2.5f

* output latch, open while CKVD is low: FORCE holds TDC_EN high
* A TSPC output held high dips just after the ck rise. The latch closes on CKVD itself, four
* inverters ahead of ck, so the dip never reaches TDC_EN.
XNF t5 FORCE en_b VDD VSS nor2                   ; unit
XL en_b CKVD ckn TDC_EN VDD VSS win_latch        ; drives the predictor's mux gate
C_en_b en_b VSS 2.5f
.ends tdcwin
