tramway-clock model bench: FREF to FREFD, the SEL mux, and CKV to CKR
* =====================================================================================================
* delays.spice
* Predictor and retimer delays with the TDC's inputs as load
* =====================================================================================================
* measure.py fills the @...@ fields. The ring's phases come through 400 ohm (the phase buffers'
* output stages) with 40 ps edges; FREF slides across the DCO's period from one reference cycle to
* the next, so that CKR is made by both retimer paths. The TDC window opens 2 T_V before FREF.
* The TDC is cut to what its inputs drive: the CKVP splitter with two stages of each line, and the
* FREFD clock buffers with the tails and sense stages on their output (one instance with m=32 each,
* the sense inputs held). The whole line switching every cycle cost more than the rest of the deck.
.include @HEADER@
.include @NETLIST@
vdd VDD 0 {vdd}

* FREF through the pad buffer's 100 ohm
vfref fref_s 0 pulse(0 {vdd} @TF0@ 50p 50p 4.95n @TREF@)
rfref fref_s FREF 100

* ring phases
@PHASES@

* SEL 0 and the window, as the logic drives them
vsel0 SEL0 0 0
vsel1 SEL1 0 0
vsel2 SEL2 0 0
ven TDC_EN 0 pulse(0 {vdd} @TEN@ 30p 30p @TENW@ @TREF@)

xpred VDD 0 P0 P1 P2 P3 P4 P5 FREF SEL0 SEL1 SEL2 TDC_EN BIN0 BIN1 BIN2 CKVP FREFD CKVD CKVBD predictor
* TDC inputs
xts CKVP tda tdb VDD 0 tdc_split
cta tda 0 5f
ctb tdb 0 2.5f
xta0 tda ta0 VDD 0 tdc_stage
xta1 ta0 ta1 VDD 0 tdc_stage
xtb0 tdb tb0 VDD 0 tdc_stage
xtb1 tb0 tb1 VDD 0 tdc_stage
cta0 ta0 0 3.5f
ctb0 tb0 0 5f
cta1 ta1 0 15f
ctb1 tb1 0 15f
xtc0 FREFD tckb VDD 0 inv m=4
ctckb tckb 0 2.5f
xtc1 tckb tck VDD 0 inv m=24
ctck tck 0 18.5f
xtt tck tt VDD 0 tdc_tail m=32
ctt tt 0 18f
xtsn VDD 0 tck tt tq tqb VDD 0 tdc_sense m=32
ctq tq 0 80f
ctqb tqb 0 80f
xret VDD 0 FREFD CKVD CKVBD BIN0 BIN1 BIN2 CKR BINL0 BINL1 BINL2 retimer

* the other clock loads: counter, window and watchdog on CKVD and CKR
xlv CKVD nc_lv VDD 0 inv m=3
xlr CKR nc_lr VDD 0 inv m=2
cw_frefd FREFD 0 2.5f
cw_ckr CKR 0 3f
cw_ckvp CKVP 0 2.5f
cw_ckvd CKVD 0 3.5f
cw_ckvbd CKVBD 0 2.5f

.options method=trap
.control
set num_threads=1
save v(fref_s) v(FREFD) v(P0) v(P3) v(CKVP) v(CKVBD) v(CKR)
tran 10p @TSTOP@ 0 10p
wrdata wave.txt v(fref_s) v(FREFD) v(P0) v(P3) v(CKVP) v(CKVBD) v(CKR)
.endc
.end
