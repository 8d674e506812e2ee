v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname " template="name=x1 "}
V {}
S {}
E {}
T {dco_band_unit: one band LSB on one ring node: transmission gate in series with the node, MIM plate to VSS.} -400 -300 0 0 0.3 0.3 {}
T {EN high, ENB low = capacitor on = frequency down (the dco inverts BAND).} -400 -275 0 0 0.3 0.3 {}
T {Off, x sits behind both switches on a grounded plate, so it cannot swing or clamp (R33).} -400 -250 0 0 0.3 0.3 {}
T {MP passes the top of the swing that MN cannot, so the MIM sees the whole swing; 0.85 um keeps the band step of the 1.1 um NMOS-only unit.} -400 -225 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=N}
C {ipin.sym} -400 40 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ENB}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMND sig_type=std_logic lab=N}
C {lab_pin.sym} -20 0 0 0 {name=lMNG sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=lMNS sig_type=std_logic lab=x}
C {lab_pin.sym} 20 0 0 0 {name=lMNB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=lMPD sig_type=std_logic lab=N}
C {lab_pin.sym} 140 0 0 0 {name=lMPG sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 30 0 0 {name=lMPS sig_type=std_logic lab=x}
C {lab_pin.sym} 180 0 0 0 {name=lMPB sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C1 W=0.85 L=0.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=lC1a lab=x}
C {lab_pin.sym} 320 30 0 0 {name=lC1b lab=VSS}
