v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pred_nand3: 3-input NAND (OR of three active-low one-hot bins)} -40 -360 0 0 0.4 0.4 {}
C {ipin.sym} -200 -280 0 0 {name=p_A lab=A}
N -200 -280 -170 -280 {lab=A}
C {lab_pin.sym} -170 -280 0 1 {name=l1 sig_type=std_logic lab=A}
C {ipin.sym} -200 -240 0 0 {name=p_B lab=B}
N -200 -240 -170 -240 {lab=B}
C {lab_pin.sym} -170 -240 0 1 {name=l2 sig_type=std_logic lab=B}
C {ipin.sym} -200 -200 0 0 {name=p_C lab=C}
N -200 -200 -170 -200 {lab=C}
C {lab_pin.sym} -170 -200 0 1 {name=l3 sig_type=std_logic lab=C}
C {opin.sym} -200 -160 0 0 {name=p_Y lab=Y}
N -200 -160 -170 -160 {lab=Y}
C {lab_pin.sym} -170 -160 0 1 {name=l4 sig_type=std_logic lab=Y}
C {iopin.sym} -200 -120 0 0 {name=p_VDD lab=VDD}
N -200 -120 -170 -120 {lab=VDD}
C {lab_pin.sym} -170 -120 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p_VSS lab=VSS}
N -200 -80 -170 -80 {lab=VSS}
C {lab_pin.sym} -170 -80 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPA
W=1.3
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
N 120 70 120 50 {lab=VDD}
C {lab_pin.sym} 120 50 1 0 {name=l7 sig_type=std_logic lab=VDD}
N 120 130 120 150 {lab=Y}
C {lab_pin.sym} 120 150 3 0 {name=l8 sig_type=std_logic lab=Y}
N 80 100 60 100 {lab=A}
C {lab_pin.sym} 60 100 0 0 {name=l9 sig_type=std_logic lab=A}
N 120 100 140 100 {lab=VDD}
C {lab_pin.sym} 140 100 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {PMOS 1.3 um: unit pull-up, as the general leaves} 160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MPB
W=1.3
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
N 640 70 640 50 {lab=VDD}
C {lab_pin.sym} 640 50 1 0 {name=l11 sig_type=std_logic lab=VDD}
N 640 130 640 150 {lab=Y}
C {lab_pin.sym} 640 150 3 0 {name=l12 sig_type=std_logic lab=Y}
N 600 100 580 100 {lab=B}
C {lab_pin.sym} 580 100 0 0 {name=l13 sig_type=std_logic lab=B}
N 640 100 660 100 {lab=VDD}
C {lab_pin.sym} 660 100 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {PMOS 1.3 um} 680 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 100 0 0 {name=MPC
W=1.3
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
N 1160 70 1160 50 {lab=VDD}
C {lab_pin.sym} 1160 50 1 0 {name=l15 sig_type=std_logic lab=VDD}
N 1160 130 1160 150 {lab=Y}
C {lab_pin.sym} 1160 150 3 0 {name=l16 sig_type=std_logic lab=Y}
N 1120 100 1100 100 {lab=C}
C {lab_pin.sym} 1100 100 0 0 {name=l17 sig_type=std_logic lab=C}
N 1160 100 1180 100 {lab=VDD}
C {lab_pin.sym} 1180 100 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {PMOS 1.3 um} 1200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MNA
W=1.5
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
N 120 270 120 250 {lab=Y}
C {lab_pin.sym} 120 250 1 0 {name=l19 sig_type=std_logic lab=Y}
N 120 330 120 350 {lab=M1}
C {lab_pin.sym} 120 350 3 0 {name=l20 sig_type=std_logic lab=M1}
N 80 300 60 300 {lab=A}
C {lab_pin.sym} 60 300 0 0 {name=l21 sig_type=std_logic lab=A}
N 120 300 140 300 {lab=VSS}
C {lab_pin.sym} 140 300 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {NMOS 1.5 um: three in series, pull-down near the unit inverter} 160 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=MNB
W=1.5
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
N 640 270 640 250 {lab=M1}
C {lab_pin.sym} 640 250 1 0 {name=l23 sig_type=std_logic lab=M1}
N 640 330 640 350 {lab=M2}
C {lab_pin.sym} 640 350 3 0 {name=l24 sig_type=std_logic lab=M2}
N 600 300 580 300 {lab=B}
C {lab_pin.sym} 580 300 0 0 {name=l25 sig_type=std_logic lab=B}
N 640 300 660 300 {lab=VSS}
C {lab_pin.sym} 660 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {NMOS 1.5 um} 680 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 300 0 0 {name=MNC
W=1.5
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
N 1160 270 1160 250 {lab=M2}
C {lab_pin.sym} 1160 250 1 0 {name=l27 sig_type=std_logic lab=M2}
N 1160 330 1160 350 {lab=VSS}
C {lab_pin.sym} 1160 350 3 0 {name=l28 sig_type=std_logic lab=VSS}
N 1120 300 1100 300 {lab=C}
C {lab_pin.sym} 1100 300 0 0 {name=l29 sig_type=std_logic lab=C}
N 1160 300 1180 300 {lab=VSS}
C {lab_pin.sym} 1180 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {NMOS 1.5 um} 1200 270 0 0 0.2 0.2 {}
