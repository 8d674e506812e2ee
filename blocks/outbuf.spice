* outbuf: non-inverting CMOS output buffer for one quadrature phase into C_L = 100 fF.
* Two stages, fan-out ~4 from the divider's unit output, ~3 between them, ~4 into the load.
* The last stage, 12 unit inverters (Wn 7.8 um, Wp 15.6 um), rises 10-90% in ~127 ps into 100 fF
* at ss_hot (limit 150 ps; x10 gave 146 ps, too little margin).
* Leaf: inv (Wn 0.65, Wp 1.3). Wire cap: 2 fF + 0.5 fF per fan-out.
.subckt outbuf VDD VSS IN OUT
* first stage x4: a third of the last stage's gate, ~4 unit loads on the divider latch output
XB1 IN ob_mid VDD VSS inv m=4
* last stage x12: drives C_L; rise (pfet) is the slower edge
XB2 ob_mid OUT VDD VSS inv m=12
C_ob_mid ob_mid VSS 2.5f
.ends outbuf
