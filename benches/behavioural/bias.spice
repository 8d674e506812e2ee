* bias (stand-in): fixed tail gate voltages while EN is high; VBN low and VBP at VDD when EN is low.
* Same name and ports as blocks/bias.spice. Levels are the bias block's at tt (VBN 0.918 V, VBP 0.392 V);
* the DCO stand-in only loads them, while the transistor DCO swapped in runs from them.
.subckt bias VDD VSS EN VBN VBP
* 1 kohm source resistance: about the diode conductance of the real reference branch
bvbn vbn_i VSS v = u(v(EN, VSS) - {vdd/2}) * 0.92
bvbp vbp_i VSS v = v(VDD, VSS) - u(v(EN, VSS) - {vdd/2}) * 1.41
rvbn vbn_i VBN 1k
rvbp vbp_i VBP 1k
.ends bias
