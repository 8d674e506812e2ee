tramway-clock model bench: ring noise at points of the cycle, bias noise as frequency noise
* =====================================================================================================
* noise.spice
* Ring and bias noise at the cycle's bias points
* =====================================================================================================
* measure.py fills the @...@ fields. The DCO's body sits at the top level with its ring nodes held
* at one point of the cycle by sources whose currents (ha, hb, hc, 1 V a A) are the noise read at
* each node. A second circuit, the bias with a DCO as its load, gives the frequency noise of VBN
* and VBP through the measured sensitivities (fs, in MHz).
.include @HEADER@
.include @NETLIST@

* ring held at a point of its cycle
vdda VDDA 0 @VDDA@
vssa VSSA 0 @VSSA@
vbn VBNR 0 @VBN@
vbp VBPR 0 @VBP@
@CODES@
@DCO@
vha A 0 0 ac 1
vhb B 0 0
vhc C 0 0
hsa ha 0 vha 1
hsb hb 0 vhb 1
hsc hc 0 vhc 1

* bias with its load
vddb VDDB 0 {vdd}
xbias2 VDDB 0 VDDB VBN2 VBP2 bias
xdco2 VDDB 0 VBN2 VBP2 BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6
+ FINE7 DITHER q0 q1 q2 q3 q4 q5 qk qkb dco
efn fn 0 VBN2 0 @KN@
efp fs fn VBP2 0 @KP@

* ngspice's default sparse solver: KLU gives wrong noise
.control
set num_threads=1
set filetype=ascii
op
let vbn2 = v(VBN2)
let vbp2 = v(VBP2)
echo "bias_op_vbn = $&vbn2"
echo "bias_op_vbp = $&vbp2"
destroy all
noise v(fs) vha dec 1 1e5 1e7 1
setplot noise1
write bias.raw
destroy all
@POINTS@
.endc
.end
