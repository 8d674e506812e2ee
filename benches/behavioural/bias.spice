* bias (stand-in): fixed tail gate voltages while EN is high; VBN low and VBP at VDD when EN is low.
* Same name and ports as blocks/bias.spice. Levels are nominal tt values; the DCO stand-in does not
* use them (it only loads them), so the stand-in loop ignores bias accuracy.
.subckt bias VDD VSS EN VBN VBP
* 1 kohm source resistance: about the diode conductance of the real reference branch
bvbn vbn_i VSS v = u(v(EN, VSS) - {vdd/2}) * 0.55
bvbp vbp_i VSS v = v(VDD, VSS) - u(v(EN, VSS) - {vdd/2}) * 0.65
rvbn vbn_i VBN 1k
rvbp vbp_i VBP 1k
.ends bias
