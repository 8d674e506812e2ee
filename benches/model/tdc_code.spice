tramway-clock model bench: the TDC as the top drives it, code against FREF's delay
* =====================================================================================================
* tdc_code.spice
* TDC code sweep driven by the running DCO
* =====================================================================================================
* measure.py fills the @...@ fields. The DCO runs at its band's FINE 128 with the bias and every load
* of the top; CKVP comes through the predictor's SEL mux (SEL 0, TDC_EN high, so the line switches
* every DCO period), FREFD through its dummy mux, and the retimer, counter and window clocks load
* CKVD, CKVBD and FREFD. At the pause tdc_place.py reads the ring's period from P0 and starts FREF:
* its edges land from @Y0@ s after a P0 edge and slide by @GRID@ s every two DCO periods, and the
* codes are read after each FREFD rise while the sense stages hold.
.include @HEADER@
.include @NETLIST@
.param hold=0 vbn_hold=0.9 vbp_hold=0.4

@SUPPLY@
* FREF through the pad buffer's 100 ohm, low until the pause
vfref fref_s VSS pulse(0 {vdd} 1 50p 50p 1n 2n)
rfref fref_s FREF 100

* bias, and the DCO's own copy of the tail biases
xbias VDDA VSSA VDDA VBN VBP bias
vofn VBNR VBN 0
vofp VBPR VBP 0

* DCO on VDDA, VSSA
@DCO@
@SOURCES@

* predictor and TDC as in the top: SEL 0, the window open
vsel0 SEL0 VSS 0
vsel1 SEL1 VSS 0
vsel2 SEL2 VSS 0
vten TDC_EN VSS {vdd}
xpred VDD VSS P0 P1 P2 P3 P4 P5 FREF SEL0 SEL1 SEL2 TDC_EN BIN0 BIN1 BIN2 CKVP FREFD CKVD CKVBD predictor
xtdc VDD VSS CKVP FREFD
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9
+ THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19
+ THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29
+ THERM30 THERM31 tdc
xret VDD VSS FREFD CKVD CKVBD BIN0 BIN1 BIN2 CKR BINL0 BINL1 BINL2 retimer
xlv CKVD nc_lv VDD VSS inv m=3
xlr CKR nc_lr VDD VSS inv m=2
cw_frefd FREFD VSS 2.5f
cw_ckr CKR VSS 3f
cw_ckvp CKVP VSS 2.5f
cw_ckvd CKVD VSS 3.5f
cw_ckvbd CKVBD VSS 2.5f
cw_bin0 BIN0 VSS 3f
cw_bin1 BIN1 VSS 3f
cw_bin2 BIN2 VSS 3f

* the DCO's other loads: divider and output buffers
xdiv VDD VSS CKV CKVB I0 Q0 IB0 QB0 div2
xobi VDDO VSS I0 I outbuf
xobq VDDO VSS Q0 Q outbuf
xobib VDDO VSS IB0 IB outbuf
xobqb VDDO VSS QB0 QB outbuf
cli I VSS 100f
clq Q VSS 100f
clib IB VSS 100f
clqb QB VSS 100f
cw_ckv CKV VSS 5f
cw_ckvb CKVB VSS 5f
xdec1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111
xdec2 VDDO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
xdec3 VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56

* bias hold through the ring's start, as in dco_table.spice
vhn hn 0 {vbn_hold}
vhp hp 0 {vbp_hold}
bhn VBN hn i={hold}*v(VBN,hn)*0.1*exp(-max(0,time-2e-9)/0.4e-9)
bhp VBP hp i={hold}*v(VBP,hp)*0.1*exp(-max(0,time-2e-9)/0.4e-9)

* ring and divider started in a state of their cycle
.ic v(A)=0 v(B)={vdd}
.ic v(I0)=0 v(IB0)={vdd} v(Q0)=0 v(QB0)={vdd}

* Device bypass stays off: the ring's period is read at the pause.
.options method=trap bypass=0
.control
set num_threads=1
op
let vbn0 = v(VBN)
let vbp0 = v(VBP)
set vbn0 = $&vbn0
set vbp0 = $&vbp0
destroy all
alterparam vbn_hold = $vbn0
alterparam vbp_hold = $vbp0
alterparam hold = 1
reset
save @SAVES@ @PLATES@
stop when time > @TPAUSE@
tran 20p @TSTOP@ 0 20p
delete all
wrdata part.txt v(P0)
shell @PYTHON@ @PLACE@ @VDD@ @TPAUSE@ @Y0@ @GRID@ @COUNT@
load fref.raw
set fref_td = "$&td"
set fref_pw = "$&pw"
set fref_per = "$&per"
set fref_end = "$&tend"
setplot tran1
alter @vfref[pulse] = [ 0 @VDD@ $fref_td 50p 50p $fref_pw $fref_per ]
stop when time > $fref_end
resume
wrdata wave.txt @SAVES@
wrdata plates.txt @PLATES@
.endc
.end
