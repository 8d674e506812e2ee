* tramway-clock top: the whole ADPLL, one subcircuit.
* Blocks are the leaf cells of blocks/*.spice; the logic is the subcircuit `logic` (synthesised
* SystemVerilog in the product; in the benches, the RTL itself run by ngspice's d_cosim from
* benches/common/logic.spice). VDDA and VSSA feed the bias and the DCO alone, on pins of their own:
* the starved ring's frequency moves ~0.9 MHz a mV of its supply, and the TDC window's burst, drawn
* through a shared package return, moved it by ~0.8 MHz between the forced and the gated window at a
* held code. VDD feeds every other DCO-rate block
* and the logic, VDDO the four output buffers. The register port (REQ, WE, A0..3, WD0..15 in; ACK,
* RD0..15 out) is the logic's, asynchronous to FREF and answered only while FREF runs.
* Internal nets carry the wire capacitors of architecture.md (2 fF + 0.5 fF a fan-out; CKV 5 fF)
* until the top is drawn.
.subckt adpll VDD VDDA VDDO VSS VSSA FREF RST_N REQ WE A0 A1 A2 A3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ ACK RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 I Q IB QB LOCK REF_LOST
* bias: always on (the logic never gates bias or DCO)
xbias VDDA VSSA VDDA VBN VBP bias
* DCO: band and fine codes from the logic; six phases for the predictor, CKV/CKVB for counter, retimer, divider
xdco VDDA VSSA VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 DITHER P0 P1 P2 P3 P4 P5 CKV CKVB dco
* sampler + predictor: FREF through the dummy mux to FREFD; BIN of this edge; SEL phase into the TDC;
* CKVD/CKVBD, P0/P3 delayed as the sampler sees them, clock the retimer and the counter, so that the
* sampler, the retimer and the TDC measure FREF in one frame
xpred VDD VSS P0 P1 P2 P3 P4 P5 FREF SEL0 SEL1 SEL2 TDC_EN BIN0 BIN1 BIN2 CKVP FREFD CKVD CKVBD predictor
* TDC: inverter line from CKVP sampled at FREFD
xtdc VDD VSS CKVP FREFD THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 tdc
* TDC window: opens TDC_EN WIN CKVD edges after CKR, 1-2 T_V before the next FREF edge; FORCE
* from the logic holds it open outside TRACK
xwin VDD VSS CKVD CKR WIN0 WIN1 WIN2 FORCE TDC_EN tdcwin
* retimer: CKR from the CKV edge farther from FREF, BINL the bin it used
xret VDD VSS FREFD CKVD CKVBD BIN0 BIN1 BIN2 CKR BINL0 BINL1 BINL2 retimer
* variable-phase counter of CKVD rising edges, reset with the logic
xrsti RST_N RST VDD VSS inv
xcnt VDD VSS CKVD CKR RST RV0 RV1 RV2 RV3 RV4 RV5 counter
* reference watchdog: REF_LOST 64 T_V after the last CKR, held until the logic's CLR
xrw VDD VSS CKVD CKR RCLR REF_LOST refwatch
* quadrature divider on both CKV edges, and the four output buffers (VDDO)
xdiv VDD VSS CKV CKVB I0 Q0 IB0 QB0 div2
xobi VDDO VSS I0 I outbuf
xobq VDDO VSS Q0 Q outbuf
xobib VDDO VSS IB0 IB outbuf
xobqb VDDO VSS QB0 QB outbuf
* the loop's logic, clocked by CKR
xlogic CKR RST_N REF_LOST REQ WE A0 A1 A2 A3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ RV0 RV1 RV2 RV3 RV4 RV5 BIN0 BIN1 BIN2 BINL0 BINL1 BINL2 THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31
+ BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 DITHER SEL0 SEL1 SEL2 FORCE WIN0 WIN1 WIN2 LOCK RCLR
+ ACK RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 VDD VSS logic
* wire capacitors of the top-level nets (2 fF + 0.5 fF a fan-out; CKV 5 fF)
cw_ckv CKV VSS 5f
cw_ckvb CKVB VSS 5f
cw_frefd FREFD VSS 2.5f
cw_ckr CKR VSS 3f
cw_ckvp CKVP VSS 2.5f
cw_ckvd CKVD VSS 3.5f
cw_ten TDC_EN VSS 2.5f
cw_rclr RCLR VSS 2.5f
cw_ckvbd CKVBD VSS 2.5f
* on-chip decoupling, MIM ~2 fF/um^2. The kit's MIM takes its multiplier as m=; its mult= only scales
* the mismatch term. 111 x 900 um^2 (~200 pF) on VDD puts the package resonance (2 nH through VDD and
* its return) near 250 MHz, between the reference's second and third harmonics and far below the
* ring, with Q ~3 from the package's 1 ohm. 56 x 900 um^2 (~100 pF) on VDDO puts its resonance near
* 350 MHz, far below the 1.2-1.6 GHz at which the four quadrature buffers draw their edges' charge.
* 56 x 900 um^2 on VDDA holds the ring's own rail; its current is nearly constant, so the package's
* drop on it does not move with the loop.
xdec1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111
xdec2 VDDO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
xdec3 VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
.ends adpll
