v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname " template="name=x1 "}
V {}
S {}
E {}
T {dco_inv: minimum inverter for the DCO's band and fine code drivers (DC loads only).} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=IN}
C {opin.sym} -400 120 0 0 {name=p3 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=lMPD sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=lMPG sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=lMPS sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=lMPB sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=lMND sig_type=std_logic lab=OUT}
C {lab_pin.sym} 140 0 0 0 {name=lMNG sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 30 0 0 {name=lMNS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=lMNB sig_type=std_logic lab=VSS}
