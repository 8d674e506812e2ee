* ==============================================================================
* tdc.spice
* Time-to-digital converter, 32 half-stage taps
* ==============================================================================
* Measured on the schematic as the top drives it (benches/model/tdc_code.spice: the DCO's phase
* through the predictor's SEL mux, FREFD through its dummy mux; model bench at the lock band of FCW
* 6-8, CI run of commit 3fec720); the offset is the first tap's place before the sampler's
* boundary, in steps:
*   corner          step          DNL max      offset       N6 at 0.8 GHz
*   tt              18.5-18.6 ps  0.36-0.40    5.5-6.1      11.3
*   ss_hot          23.5-23.6 ps  0.33-0.45    6.2          8.8
*   ff_cold         14.5-14.6 ps  0.49-0.58    5.3          14.4
*   ss, -40 C       23.0-23.1 ps  0.47-0.60    4.9-5.1      9.0
* Windowed power 1.0 mW at tt (benches/tdc/tdc_sweep.spice, last run without XCD1-XCD4).

* Two complementary lines (A and Abar) carry CKVP's edge. FA_i compares a_i with b_i,
* which cross at stage i's 50% point, and FB_i compares stage i with stage i+1 of one
* line, which cross half a stage later. THERM is 1 where the rising edge has passed,
* and the code is the number of leading ones from THERM0 (0 or 32 is a missed
* prediction). The sense stages precharge THERM high while FREFD is low and hold
* their decision while it is high. An output still resolving at FREFD's rise + 0.4 ns
* sits on the edge being read and settles by + 1 ns.
* A sense stage starts to resolve when its tail node falls below its pair's crossing less a
* threshold. The FA pairs cross near mid-rail and the FB pairs ~0.5 V higher, so each class has a
* tail of its own, sized so that both start together. The lines lag each
* other by up to ~9 ps where rise and fall differ (cold against hot), which leaves codes 4k+1 and
* 4k+3 up to ~0.4 steps off.
* Leading ones hold for delays below CKVP's high time plus the offset, because the
* falling edge behind them is then still outside the line.

.subckt tdc VDD VSS CKVP FREFD
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9
+ THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19
+ THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29
+ THERM30 THERM31

* CKVP into the lines
XS CKVP da db VDD VSS tdc_split                 ; da = not CKVP, db = CKVP, equal delays
Cda da VSS 2.5f                                 ; wire 2 fF + 0.5 fF x 1
Cdb db VSS 5f                                   ; wire 2.5 fF, and 2.5 fF to hold line Abar back by its lead out of tdc_split (~3 ps at tt)

* Line A
XLA0 da a0 VDD VSS tdc_stage
XLA1 a0 a1 VDD VSS tdc_stage
XLA2 a1 a2 VDD VSS tdc_stage
XLA3 a2 a3 VDD VSS tdc_stage
XLA4 a3 a4 VDD VSS tdc_stage
XLA5 a4 a5 VDD VSS tdc_stage
XLA6 a5 a6 VDD VSS tdc_stage
XLA7 a6 a7 VDD VSS tdc_stage
XLA8 a7 a8 VDD VSS tdc_stage
XLA9 a8 a9 VDD VSS tdc_stage
XLA10 a9 a10 VDD VSS tdc_stage
XLA11 a10 a11 VDD VSS tdc_stage
XLA12 a11 a12 VDD VSS tdc_stage
XLA13 a12 a13 VDD VSS tdc_stage
XLA14 a13 a14 VDD VSS tdc_stage
XLA15 a14 a15 VDD VSS tdc_stage
XLA16 a15 a16 VDD VSS tdc_stage                 ; loads a15 as every sampled node is loaded

* Line Abar
XLB0 db b0 VDD VSS tdc_stage
XLB1 b0 b1 VDD VSS tdc_stage
XLB2 b1 b2 VDD VSS tdc_stage
XLB3 b2 b3 VDD VSS tdc_stage
XLB4 b3 b4 VDD VSS tdc_stage
XLB5 b4 b5 VDD VSS tdc_stage
XLB6 b5 b6 VDD VSS tdc_stage
XLB7 b6 b7 VDD VSS tdc_stage
XLB8 b7 b8 VDD VSS tdc_stage
XLB9 b8 b9 VDD VSS tdc_stage
XLB10 b9 b10 VDD VSS tdc_stage
XLB11 b10 b11 VDD VSS tdc_stage
XLB12 b11 b12 VDD VSS tdc_stage
XLB13 b12 b13 VDD VSS tdc_stage
XLB14 b13 b14 VDD VSS tdc_stage
XLB15 b14 b15 VDD VSS tdc_stage
XLB16 b15 b16 VDD VSS tdc_stage
XLB17 b16 b17 VDD VSS tdc_stage                 ; loads b16 as every sampled node is loaded

* Node wire, 2 fF + 0.5 fF a fan-out (next stage, two sense inputs)
Ca0 a0 VSS 3.5f
Ca1 a1 VSS 3.5f
Ca2 a2 VSS 3.5f
Ca3 a3 VSS 3.5f
Ca4 a4 VSS 3.5f
Ca5 a5 VSS 3.5f
Ca6 a6 VSS 3.5f
Ca7 a7 VSS 3.5f
Ca8 a8 VSS 3.5f
Ca9 a9 VSS 3.5f
Ca10 a10 VSS 3.5f
Ca11 a11 VSS 3.5f
Ca12 a12 VSS 3.5f
Ca13 a13 VSS 3.5f
Ca14 a14 VSS 3.5f
Ca15 a15 VSS 3.5f
Ca16 a16 VSS 3.5f
Cb0 b0 VSS 3.5f
Cb1 b1 VSS 3.5f
Cb2 b2 VSS 3.5f
Cb3 b3 VSS 3.5f
Cb4 b4 VSS 3.5f
Cb5 b5 VSS 3.5f
Cb6 b6 VSS 3.5f
Cb7 b7 VSS 3.5f
Cb8 b8 VSS 3.5f
Cb9 b9 VSS 3.5f
Cb10 b10 VSS 3.5f
Cb11 b11 VSS 3.5f
Cb12 b12 VSS 3.5f
Cb13 b13 VSS 3.5f
Cb14 b14 VSS 3.5f
Cb15 b15 VSS 3.5f
Cb16 b16 VSS 3.5f
Cb17 b17 VSS 3.5f

* End loads
Cb0s b0 VSS 1.5f                                ; stands in for the sense input b0 lacks (no FB_-1)
Cb16s b16 VSS 1.5f                              ; stands in for FA_16's input
Ca16e a16 VSS 15f                               ; stands in for a next stage and its wire
Cb17e b17 VSS 15f                               ; equal to Ca16e

* FREFD clock and the two tails
XC0 FREFD ckd0 VDD VSS inv m=4                  ; m=4: fan-out 1 into XCD1, FREFD's load
Cckd0 ckd0 VSS 2.5f                             ; wire 2 fF + 0.5 fF x 1
* Four more inverters hold the flops' clock back by ~6 steps at every corner (110 ps at tt), so the
* first tap decides ~5 steps before the SEL edge as the sampler sees it: the TDC then reads FREF
* up to half a sixth early, which the predictor's margin and the band step's probes need.
XCD1 ckd0 ckd1 VDD VSS inv m=4                  ; m=4: fan-out 1
XCD2 ckd1 ckd2 VDD VSS inv m=4
XCD3 ckd2 ckd3 VDD VSS inv m=4
XCD4 ckd3 ckb VDD VSS inv m=4                   ; m=4: fan-out 6 into XC1
Cckd1 ckd1 VSS 2.5f                             ; wire 2 fF + 0.5 fF x 1
Cckd2 ckd2 VSS 2.5f
Cckd3 ckd3 VSS 2.5f
Cckb ckb VSS 2.5f
XC1 ckb ck VDD VSS inv m=24                     ; m=24: 32 precharge pairs and the tail gates (~190 fF) in ~70 ps at ss_hot
Cck ck VSS 18.5f                                ; wire 2 fF + 0.5 fF x 33
XTA ck TA VDD VSS tdc_tail m=16                 ; FA stages: one tail a stage
XTB ck TB VDD VSS tdc_tail m=7                  ; FB stages: their pairs cross ~0.5 V higher, so TB falls slower to start them with the FA stages
CTA TA VSS 10f                                  ; wire 2 fF + 0.5 fF x 16
CTB TB VSS 10f                                  ; wire 2 fF + 0.5 fF x 16

* Sense stages: THERM(2i) = FA_i, THERM(2i+1) = FB_i
* D is the node that rises when CKVP's rising edge passes: a_i for even i, b_i for odd i.
XFA0 a0 b0 ck TA THERM0 qa0 VDD VSS tdc_sense
XFB0 a0 a1 ck TB THERM1 qb0 VDD VSS tdc_sense
XFA1 b1 a1 ck TA THERM2 qa1 VDD VSS tdc_sense
XFB1 b1 b2 ck TB THERM3 qb1 VDD VSS tdc_sense
XFA2 a2 b2 ck TA THERM4 qa2 VDD VSS tdc_sense
XFB2 a2 a3 ck TB THERM5 qb2 VDD VSS tdc_sense
XFA3 b3 a3 ck TA THERM6 qa3 VDD VSS tdc_sense
XFB3 b3 b4 ck TB THERM7 qb3 VDD VSS tdc_sense
XFA4 a4 b4 ck TA THERM8 qa4 VDD VSS tdc_sense
XFB4 a4 a5 ck TB THERM9 qb4 VDD VSS tdc_sense
XFA5 b5 a5 ck TA THERM10 qa5 VDD VSS tdc_sense
XFB5 b5 b6 ck TB THERM11 qb5 VDD VSS tdc_sense
XFA6 a6 b6 ck TA THERM12 qa6 VDD VSS tdc_sense
XFB6 a6 a7 ck TB THERM13 qb6 VDD VSS tdc_sense
XFA7 b7 a7 ck TA THERM14 qa7 VDD VSS tdc_sense
XFB7 b7 b8 ck TB THERM15 qb7 VDD VSS tdc_sense
XFA8 a8 b8 ck TA THERM16 qa8 VDD VSS tdc_sense
XFB8 a8 a9 ck TB THERM17 qb8 VDD VSS tdc_sense
XFA9 b9 a9 ck TA THERM18 qa9 VDD VSS tdc_sense
XFB9 b9 b10 ck TB THERM19 qb9 VDD VSS tdc_sense
XFA10 a10 b10 ck TA THERM20 qa10 VDD VSS tdc_sense
XFB10 a10 a11 ck TB THERM21 qb10 VDD VSS tdc_sense
XFA11 b11 a11 ck TA THERM22 qa11 VDD VSS tdc_sense
XFB11 b11 b12 ck TB THERM23 qb11 VDD VSS tdc_sense
XFA12 a12 b12 ck TA THERM24 qa12 VDD VSS tdc_sense
XFB12 a12 a13 ck TB THERM25 qb12 VDD VSS tdc_sense
XFA13 b13 a13 ck TA THERM26 qa13 VDD VSS tdc_sense
XFB13 b13 b14 ck TB THERM27 qb13 VDD VSS tdc_sense
XFA14 a14 b14 ck TA THERM28 qa14 VDD VSS tdc_sense
XFB14 a14 a15 ck TB THERM29 qb14 VDD VSS tdc_sense
XFA15 b15 a15 ck TA THERM30 qa15 VDD VSS tdc_sense
XFB15 b15 b16 ck TB THERM31 qb15 VDD VSS tdc_sense

* Outputs: each THERM leaves on 2.5 fF of wire, and its complement carries as much
Cth0 THERM0 VSS 2.5f
Cth1 THERM1 VSS 2.5f
Cth2 THERM2 VSS 2.5f
Cth3 THERM3 VSS 2.5f
Cth4 THERM4 VSS 2.5f
Cth5 THERM5 VSS 2.5f
Cth6 THERM6 VSS 2.5f
Cth7 THERM7 VSS 2.5f
Cth8 THERM8 VSS 2.5f
Cth9 THERM9 VSS 2.5f
Cth10 THERM10 VSS 2.5f
Cth11 THERM11 VSS 2.5f
Cth12 THERM12 VSS 2.5f
Cth13 THERM13 VSS 2.5f
Cth14 THERM14 VSS 2.5f
Cth15 THERM15 VSS 2.5f
Cth16 THERM16 VSS 2.5f
Cth17 THERM17 VSS 2.5f
Cth18 THERM18 VSS 2.5f
Cth19 THERM19 VSS 2.5f
Cth20 THERM20 VSS 2.5f
Cth21 THERM21 VSS 2.5f
Cth22 THERM22 VSS 2.5f
Cth23 THERM23 VSS 2.5f
Cth24 THERM24 VSS 2.5f
Cth25 THERM25 VSS 2.5f
Cth26 THERM26 VSS 2.5f
Cth27 THERM27 VSS 2.5f
Cth28 THERM28 VSS 2.5f
Cth29 THERM29 VSS 2.5f
Cth30 THERM30 VSS 2.5f
Cth31 THERM31 VSS 2.5f
Cqa0 qa0 VSS 2.5f
Cqb0 qb0 VSS 2.5f
Cqa1 qa1 VSS 2.5f
Cqb1 qb1 VSS 2.5f
Cqa2 qa2 VSS 2.5f
Cqb2 qb2 VSS 2.5f
Cqa3 qa3 VSS 2.5f
Cqb3 qb3 VSS 2.5f
Cqa4 qa4 VSS 2.5f
Cqb4 qb4 VSS 2.5f
Cqa5 qa5 VSS 2.5f
Cqb5 qb5 VSS 2.5f
Cqa6 qa6 VSS 2.5f
Cqb6 qb6 VSS 2.5f
Cqa7 qa7 VSS 2.5f
Cqb7 qb7 VSS 2.5f
Cqa8 qa8 VSS 2.5f
Cqb8 qb8 VSS 2.5f
Cqa9 qa9 VSS 2.5f
Cqb9 qb9 VSS 2.5f
Cqa10 qa10 VSS 2.5f
Cqb10 qb10 VSS 2.5f
Cqa11 qa11 VSS 2.5f
Cqb11 qb11 VSS 2.5f
Cqa12 qa12 VSS 2.5f
Cqb12 qb12 VSS 2.5f
Cqa13 qa13 VSS 2.5f
Cqb13 qb13 VSS 2.5f
Cqa14 qa14 VSS 2.5f
Cqb14 qb14 VSS 2.5f
Cqa15 qa15 VSS 2.5f
Cqb15 qb15 VSS 2.5f
.ends tdc
