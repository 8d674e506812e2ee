tramway-clock behavioural loop: blocks or stand-ins, the logic by d_cosim, FREF 100 MHz
* Wiring as blocks/adpll.spice (bias, dco, predictor, tdc, retimer, counter, div2, 4 x outbuf into
* 100 fF, logic). The subcircuits come from loop_blocks.inc in the run folder, written by
* run_loop.sh: for each block either its stand-in (benches/behavioural/) or the transistor block
* (blocks/ and its leaves), and benches/common/logic.spice; logic.vvp is compiled there too.
* Parameters: fcw (6..8), trst (RST_N release), tfref (first FREF rising edge), tstop.
.param fcw=8 trst=50n tfref=2n tstop=20u
.include loop_blocks.inc

vdd VDD 0 {vdd}
vddo VDDO 0 {vdd}
* FREF: 100 MHz square wave, 20 ps edges
vfref FREF 0 pulse(0 {vdd} {tfref} 20p 20p {5n-20p} 10n)
* RST_N released at trst; the counter's reset is its complement (the top's inverter)
vrstn RST_N 0 pwl(0 0 {trst} 0 {trst+30p} {vdd})
vrst RST 0 pwl(0 {vdd} {trst} {vdd} {trst+30p} 0)
* FCW is the logic's register after reset (run_loop.sh sets FCW_RST); the register port idles

xbias VDD 0 VDD VBN VBP bias
xdco VDD 0 VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7
+ DITHER P0 P1 P2 P3 P4 P5 CKV CKVB dco
xpred VDD 0 P0 P1 P2 P3 P4 P5 FREF SEL0 SEL1 SEL2 TDC_EN BIN0 BIN1 BIN2 CKVP FREFD predictor
xtdc VDD 0 CKVP FREFD THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9
+ THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20
+ THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 tdc
xret VDD 0 FREFD CKV CKVB BIN0 BIN1 BIN2 CKR BINL0 BINL1 BINL2 retimer
xcnt VDD 0 CKV CKR RST RV0 RV1 RV2 RV3 RV4 RV5 counter
xdiv VDD 0 CKV CKVB I0 Q0 IB0 QB0 div2
xobi VDDO 0 I0 I outbuf
xobq VDDO 0 Q0 Q outbuf
xobib VDDO 0 IB0 IB outbuf
xobqb VDDO 0 QB0 QB outbuf
cli I 0 100f
clq Q 0 100f
clib IB 0 100f
clqb QB 0 100f
xlogic CKR RST_N 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RV0 RV1 RV2 RV3 RV4 RV5 BIN0 BIN1 BIN2 BINL0 BINL1 BINL2
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12
+ THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23
+ THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 DITHER SEL0 SEL1 SEL2 FORCE WIN0 WIN1 WIN2 LOCK RCLR
+ ACK RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 VDD 0 logic
* no window block among the stand-ins: the TDC stand-in reads every cycle
vten TDC_EN 0 {vdd}
* wire capacitors of the top-level nets, as blocks/adpll.spice
cw_ckv CKV 0 5f
cw_ckvb CKVB 0 5f
cw_frefd FREFD 0 2.5f
cw_ckr CKR 0 3f
cw_ckvp CKVP 0 2.5f

.tran 1n {tstop} 0 5p
.control
set num_threads=1
esave none
save v(LOCK)
run
let t_lock = -1
meas tran t_lock when v(LOCK)=0.9 rise=1
if t_lock > 0
  let lock_us = t_lock*1e6
else
  let lock_us = -1
end
echo "lock_us = $&lock_us"
quit
.endc
.end
