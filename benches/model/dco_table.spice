tramway-clock model bench: DCO with its loads, codes stepped in one transient
* =====================================================================================================
* dco_table.spice
* DCO codes stepped in one transient, loads as in the top
* =====================================================================================================
* measure.py fills the @...@ fields: the corner's header and blocks, the DCO's body at the top level
* (so that its ring nodes A, B, C can take a probe), the code sources and the run's length.
* The drift decks also move the temperature (a .temp after the header's) and give VDDA its own source.
.include @HEADER@
.include @NETLIST@
@POINT@
.param hold=0 vbn_hold=0.9 vbp_hold=0.4

@SUPPLY@
vfref fref_s VSS pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rfref fref_s FREF 100

* bias, and the DCO's own copy of the tail biases (VBNR, VBPR: equal to VBN, VBP but in the
* sensitivity segments)
xbias VDDA VSSA VDDA VBN VBP bias
@FIXTURE@

* DCO on VDDA, VSSA
@DCO@
@SOURCES@

* next stages as in the top: predictor (SEL 0, window closed), divider, output buffers
xpred VDD VSS P0 P1 P2 P3 P4 P5 FREF VSS VSS VSS VSS BIN0 BIN1 BIN2 CKVP FREFD CKVD CKVBD predictor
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

* bias hold through the ring's start
* VBN and VBP are held at the operating point (hold = 0 while it is found) by a conductance of
* 0.1 S that decays from 2 ns with a 0.4 ns time constant, so that the ring's start does not kick
* them through the tails' gate capacitance.
vhn hn 0 {vbn_hold}
vhp hp 0 {vbp_hold}
bhn VBN hn i={hold}*v(VBN,hn)*0.1*exp(-max(0,time-2e-9)/0.4e-9)
bhp VBP hp i={hold}*v(VBP,hp)*0.1*exp(-max(0,time-2e-9)/0.4e-9)

* ring and divider started in a state of their cycle
.ic v(A)=0 v(B)={vdd}
.ic v(I0)=0 v(IB0)={vdd} v(Q0)=0 v(QB0)={vdd}

* Device bypass stays off: with it on the bias nodes creep with the time-step pattern. The default
* sparse solver: KLU stops on the first time step at ss_hot.
.options method=trap bypass=0
.control
set num_threads=1
op
let vbn0 = v(VBN)
let vbp0 = v(VBP)
set vbn0 = $&vbn0
set vbp0 = $&vbp0
echo "op_vbn = $vbn0"
echo "op_vbp = $vbp0"
destroy all
alterparam vbn_hold = $vbn0
alterparam vbp_hold = $vbp0
alterparam hold = 1
reset
save @SAVES@
tran @STEP@ @TSTOP@ 0 @STEP@
wrdata wave.txt @SAVES@
.endc
.end
