v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname " template="name=x1 "}
V {}
S {}
E {}
T {dco_fine_pair16: 16 fine LSBs on one ring node, as dco_fine_pair8 with MA in two fingers.} -400 -300 0 0 0.3 0.3 {}
T {MA is two 1.728 um devices (mult) rather than one 3.5 um device or nf=2: a single device falls in} -400 -275 0 0 0.3 0.3 {}
T {another W bin, and nf is binned on the whole width. MPT/MNT are scaled with MA.} -400 -250 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=N}
C {ipin.sym} -400 40 0 0 {name=p1 lab=FINE}
C {iopin.sym} -400 80 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMPBS sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lMPBG sig_type=std_logic lab=FINE}
C {lab_pin.sym} 20 30 0 0 {name=lMPBD sig_type=std_logic lab=CTLB}
C {lab_pin.sym} 20 0 0 0 {name=lMPBB sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=lMNBD sig_type=std_logic lab=CTLB}
C {lab_pin.sym} 140 0 0 0 {name=lMNBG sig_type=std_logic lab=FINE}
C {lab_pin.sym} 180 30 0 0 {name=lMNBS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=lMNBB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MPT W=3.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=lMPTS sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=lMPTG sig_type=std_logic lab=CTLB}
C {lab_pin.sym} 340 30 0 0 {name=lMPTD sig_type=std_logic lab=CTL}
C {lab_pin.sym} 340 0 0 0 {name=lMPTB sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MNT W=1.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lMNTD sig_type=std_logic lab=CTL}
C {lab_pin.sym} 460 0 0 0 {name=lMNTG sig_type=std_logic lab=CTLB}
C {lab_pin.sym} 500 30 0 0 {name=lMNTS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=lMNTB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MA W=1.728 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=lMAD sig_type=std_logic lab=CTL}
C {lab_pin.sym} 620 0 0 0 {name=lMAG sig_type=std_logic lab=N}
C {lab_pin.sym} 660 30 0 0 {name=lMAS sig_type=std_logic lab=CTL}
C {lab_pin.sym} 660 0 0 0 {name=lMAB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=lMBD sig_type=std_logic lab=CTLB}
C {lab_pin.sym} 780 0 0 0 {name=lMBG sig_type=std_logic lab=N}
C {lab_pin.sym} 820 30 0 0 {name=lMBS sig_type=std_logic lab=CTLB}
C {lab_pin.sym} 820 0 0 0 {name=lMBB sig_type=std_logic lab=VSS}
