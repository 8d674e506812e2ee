* ------------------------------------------------------------------------------------------------
* dco.spice
* DCO stand-in: one phase integrator, six smooth phases
* ------------------------------------------------------------------------------------------------
* f = f0*rband^BAND + kfine*(FINE + DITHER) + fofs, each code bit read at VDD/2. Same name and ports
* as blocks/dco.spice. The loop bench's settling run writes the corner's fit into f0, rband and
* kfine (benches/loop/runs.py). fofs (Hz) is added to every code, and fset > 0 sets the frequency
* to fset from time tset on, whatever the codes (open-loop slide, review R2). edge is the phases'
* 10-90% time.
*
* The model is analog throughout, so it places no breakpoints and no events. The phase in cycles
* is the voltage of a 1 F node charged by a current equal to the frequency, and every output is a
* function of it. A code change therefore moves the frequency at once, and the phase stays
* continuous.
.subckt dco VDD VSS VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5
+ FINE6 FINE7 DITHER P0 P1 P2 P3 P4 P5 CKV CKVB
+ f0=0.45e9 rband=1.07 kfine=0.35e6 fofs=0 fset=0 tset=1
+ edge=5e-12

* bias pin loads
* The real ring's tails are about 50 fF of gate on each bias pin.
cvbn VBN VSS 50f
cvbp VBP VSS 50f
rvbn VBN VSS 1g
rvbp VBP VSS 1g

* codes
bband band 0 v = u(v(BAND0,VSS)-{vdd/2}) + 2*u(v(BAND1,VSS)-{vdd/2}) + 4*u(v(BAND2,VSS)-{vdd/2})
+ + 8*u(v(BAND3,VSS)-{vdd/2}) + 16*u(v(BAND4,VSS)-{vdd/2})
bfine fine 0 v = u(v(FINE0,VSS)-{vdd/2}) + 2*u(v(FINE1,VSS)-{vdd/2}) + 4*u(v(FINE2,VSS)-{vdd/2})
+ + 8*u(v(FINE3,VSS)-{vdd/2}) + 16*u(v(FINE4,VSS)-{vdd/2}) + 32*u(v(FINE5,VSS)-{vdd/2})
+ + 64*u(v(FINE6,VSS)-{vdd/2}) + 128*u(v(FINE7,VSS)-{vdd/2}) + u(v(DITHER,VSS)-{vdd/2})

* frequency (Hz)
bfreq freq 0 v = (fset > 0 && time >= tset) ? fset
+ : f0*exp(ln(rband)*v(band)) + kfine*v(fine) + fofs

* phase (cycles)
* The current is held at zero in the operating point (time = 0), so the phase starts at 0 and the
* resistor only gives the node its DC path.
bphase 0 phase i = time > 0 ? v(freq) : 0
cphase phase 0 1
rphase phase 0 1e15

* phase outputs
* P0, P1 and P2 rise at phase 1/12, 3/12 and 5/12 and fall half a cycle later, and P3, P4 and P5
* are their complements, so P0 rises first, T/12 after the start. Each edge is a quintic step,
* flat at both ends, because an output that does not move costs no time steps in the blocks it
* drives. The step's 10-90% time is 0.5067 of its full width, so the width in cycles is
* edge*f/0.5067.
bwidth width 0 v = edge*v(freq)/0.5067
by0 y0 0 v = v(phase) + 1/6 - floor(v(phase) + 1/6)
by1 y1 0 v = v(phase) - floor(v(phase))
by2 y2 0 v = v(phase) - 1/6 - floor(v(phase) - 1/6)
brise0 rise0 0 v = min(max((v(y0) - 0.25)/v(width) + 0.5, 0), 1)
brise1 rise1 0 v = min(max((v(y1) - 0.25)/v(width) + 0.5, 0), 1)
brise2 rise2 0 v = min(max((v(y2) - 0.25)/v(width) + 0.5, 0), 1)
bfall0 fall0 0 v = min(max((v(y0) - 0.75)/v(width) + 0.5, 0), 1)
bfall1 fall1 0 v = min(max((v(y1) - 0.75)/v(width) + 0.5, 0), 1)
bfall2 fall2 0 v = min(max((v(y2) - 0.75)/v(width) + 0.5, 0), 1)
bw0 w0 0 v = v(rise0)*v(rise0)*v(rise0)*(10 - 15*v(rise0) + 6*v(rise0)*v(rise0))
+ - v(fall0)*v(fall0)*v(fall0)*(10 - 15*v(fall0) + 6*v(fall0)*v(fall0))
bw1 w1 0 v = v(rise1)*v(rise1)*v(rise1)*(10 - 15*v(rise1) + 6*v(rise1)*v(rise1))
+ - v(fall1)*v(fall1)*v(fall1)*(10 - 15*v(fall1) + 6*v(fall1)*v(fall1))
bw2 w2 0 v = v(rise2)*v(rise2)*v(rise2)*(10 - 15*v(rise2) + 6*v(rise2)*v(rise2))
+ - v(fall2)*v(fall2)*v(fall2)*(10 - 15*v(fall2) + 6*v(fall2)*v(fall2))

* outputs
bp0 P0 VSS v = {vdd}*v(w0)
bp1 P1 VSS v = {vdd}*v(w1)
bp2 P2 VSS v = {vdd}*v(w2)
bp3 P3 VSS v = {vdd}*(1 - v(w0))
bp4 P4 VSS v = {vdd}*(1 - v(w1))
bp5 P5 VSS v = {vdd}*(1 - v(w2))
bckv CKV VSS v = {vdd}*v(w0)
bckvb CKVB VSS v = {vdd}*(1 - v(w0))
.ends dco
