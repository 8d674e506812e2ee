v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg: transmission gate A-B, on while EN high (ENB its complement); replica of a mux switch} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p_A lab=A}
N -200 -200 -170 -200 {lab=A}
C {lab_pin.sym} -170 -200 0 1 {name=l1 sig_type=std_logic lab=A}
C {iopin.sym} -200 -160 0 0 {name=p_B lab=B}
N -200 -160 -170 -160 {lab=B}
C {lab_pin.sym} -170 -160 0 1 {name=l2 sig_type=std_logic lab=B}
C {ipin.sym} -200 -120 0 0 {name=p_EN lab=EN}
N -200 -120 -170 -120 {lab=EN}
C {lab_pin.sym} -170 -120 0 1 {name=l3 sig_type=std_logic lab=EN}
C {ipin.sym} -200 -80 0 0 {name=p_ENB lab=ENB}
N -200 -80 -170 -80 {lab=ENB}
C {lab_pin.sym} -170 -80 0 1 {name=l4 sig_type=std_logic lab=ENB}
C {iopin.sym} -200 -40 0 0 {name=p_VDD lab=VDD}
N -200 -40 -170 -40 {lab=VDD}
C {lab_pin.sym} -170 -40 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 0 0 0 {name=p_VSS lab=VSS}
N -200 0 -170 0 {lab=VSS}
C {lab_pin.sym} -170 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 20 -30 20 -50 {lab=A}
C {lab_pin.sym} 20 -50 1 0 {name=l7 sig_type=std_logic lab=A}
N 20 30 20 50 {lab=B}
C {lab_pin.sym} 20 50 3 0 {name=l8 sig_type=std_logic lab=B}
N -20 0 -40 0 {lab=ENB}
C {lab_pin.sym} -40 0 0 0 {name=l9 sig_type=std_logic lab=ENB}
N 20 0 40 0 {lab=VDD}
C {lab_pin.sym} 40 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {pfet = nfet: equal pass for both levels at mid-rail} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 130 20 110 {lab=B}
C {lab_pin.sym} 20 110 1 0 {name=l11 sig_type=std_logic lab=B}
N 20 190 20 210 {lab=A}
C {lab_pin.sym} 20 210 3 0 {name=l12 sig_type=std_logic lab=A}
N -20 160 -40 160 {lab=EN}
C {lab_pin.sym} -40 160 0 0 {name=l13 sig_type=std_logic lab=EN}
N 20 160 40 160 {lab=VSS}
C {lab_pin.sym} 40 160 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {unit nfet} 60 130 0 0 0.2 0.2 {}
