v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname " template="name=x1 "}
V {}
S {}
E {}
T {dco_stage: one starved inverter of the three-stage ring.} -400 -300 0 0 0.3 0.3 {}
T {MN/MP: L 0.2 (1.3x minimum; 0.15 loses swing when starved), P 2.25x N for equal edges.} -400 -275 0 0 0.3 0.3 {}
T {MNT/MPT: tails, L 1, 28 and 56 um^2 (>= 14 um^2, R7); they mirror the bias x20 and set the current.} -400 -250 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=VBN}
C {ipin.sym} -400 120 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 160 0 0 {name=p4 lab=IN}
C {opin.sym} -400 200 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPT W=56 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=lMPTD sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 0 0 0 {name=lMPTG sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=lMPTS sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=lMPTB sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MP W=12.6 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=lMPD sig_type=std_logic lab=OUT}
C {lab_pin.sym} 140 0 0 0 {name=lMPG sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 -30 0 0 {name=lMPS sig_type=std_logic lab=vp}
C {lab_pin.sym} 180 0 0 0 {name=lMPB sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN W=5.6 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=lMND sig_type=std_logic lab=OUT}
C {lab_pin.sym} 300 0 0 0 {name=lMNG sig_type=std_logic lab=IN}
C {lab_pin.sym} 340 30 0 0 {name=lMNS sig_type=std_logic lab=vn}
C {lab_pin.sym} 340 0 0 0 {name=lMNB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MNT W=28 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lMNTD sig_type=std_logic lab=vn}
C {lab_pin.sym} 460 0 0 0 {name=lMNTG sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 30 0 0 {name=lMNTS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=lMNTB sig_type=std_logic lab=VSS}
