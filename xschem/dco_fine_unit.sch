v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname " template="name=x1 "}
V {}
S {}
E {}
T {dco_fine_unit: one fine LSB on one ring node: two NMOS varactors (gate on N) driven in opposite senses.} -400 -300 0 0 0.3 0.3 {}
T {CTL high (FINE bit set): MA (0.60 um) cannot invert, MB (0.42 um) inverts: C falls by the 0.18 um width} -400 -275 0 0 0.3 0.3 {}
T {difference (~0.09 fF, ~0.035% of f at 0.8 GHz), far below what one minimum device gives (R: attenuated unit).} -400 -250 0 0 0.3 0.3 {}
T {Bits 0-2 and DITHER use 1, 2, 4 and 1 units; bits 3-7 are width-scaled single varactors in blocks/dco.spice.} -400 -225 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=N}
C {ipin.sym} -400 40 0 0 {name=p1 lab=CTL}
C {ipin.sym} -400 80 0 0 {name=p2 lab=CTLB}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA W=0.60 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMAD sig_type=std_logic lab=CTL}
C {lab_pin.sym} -20 0 0 0 {name=lMAG sig_type=std_logic lab=N}
C {lab_pin.sym} 20 30 0 0 {name=lMAS sig_type=std_logic lab=CTL}
C {lab_pin.sym} 20 0 0 0 {name=lMAB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=lMBD sig_type=std_logic lab=CTLB}
C {lab_pin.sym} 140 0 0 0 {name=lMBG sig_type=std_logic lab=N}
C {lab_pin.sym} 180 30 0 0 {name=lMBS sig_type=std_logic lab=CTLB}
C {lab_pin.sym} 180 0 0 0 {name=lMBB sig_type=std_logic lab=VSS}
