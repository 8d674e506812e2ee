v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname " template="name=x1 "}
V {}
S {}
E {}
T {dco_band_unit: one band LSB on one ring node: switch in series with the node, MIM plate to VSS.} -400 -300 0 0 0.3 0.3 {}
T {EN high = capacitor on = frequency down (the dco inverts BAND).} -400 -275 0 0 0.3 0.3 {}
T {Off, the node sees only the switch's junction and overlap: x sits behind the switch on a grounded plate, so it cannot swing or clamp (R33).} -400 -250 0 0 0.3 0.3 {}
T {MS: minimum switch, least off-state C. It passes up to VDD - Vt, so the MIM is 1.1 um square to keep the band step of the 1 um unit it replaces.} -400 -225 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=N}
C {ipin.sym} -400 40 0 0 {name=p1 lab=EN}
C {iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMSD sig_type=std_logic lab=N}
C {lab_pin.sym} -20 0 0 0 {name=lMSG sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=lMSS sig_type=std_logic lab=x}
C {lab_pin.sym} 20 0 0 0 {name=lMSB sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C1 W=1.1 L=1.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=lC1a lab=x}
C {lab_pin.sym} 160 30 0 0 {name=lC1b lab=VSS}
