v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgmux2: transmission-gate 2:1 mux, Y = A while S low, B while S high (SB = not S)} -40 -400 0 0 0.4 0.4 {}
C {ipin.sym} -200 -320 0 0 {name=p_A lab=A}
N -200 -320 -170 -320 {lab=A}
C {lab_pin.sym} -170 -320 0 1 {name=l1 sig_type=std_logic lab=A}
C {ipin.sym} -200 -280 0 0 {name=p_B lab=B}
N -200 -280 -170 -280 {lab=B}
C {lab_pin.sym} -170 -280 0 1 {name=l2 sig_type=std_logic lab=B}
C {ipin.sym} -200 -240 0 0 {name=p_S lab=S}
N -200 -240 -170 -240 {lab=S}
C {lab_pin.sym} -170 -240 0 1 {name=l3 sig_type=std_logic lab=S}
C {ipin.sym} -200 -200 0 0 {name=p_SB lab=SB}
N -200 -200 -170 -200 {lab=SB}
C {lab_pin.sym} -170 -200 0 1 {name=l4 sig_type=std_logic lab=SB}
C {opin.sym} -200 -160 0 0 {name=p_Y lab=Y}
N -200 -160 -170 -160 {lab=Y}
C {lab_pin.sym} -170 -160 0 1 {name=l5 sig_type=std_logic lab=Y}
C {iopin.sym} -200 -120 0 0 {name=p_VDD lab=VDD}
N -200 -120 -170 -120 {lab=VDD}
C {lab_pin.sym} -170 -120 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p_VSS lab=VSS}
N -200 -80 -170 -80 {lab=VSS}
C {lab_pin.sym} -170 -80 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MNA
W=1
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
N 120 70 120 50 {lab=Y}
C {lab_pin.sym} 120 50 1 0 {name=l8 sig_type=std_logic lab=Y}
N 120 130 120 150 {lab=A}
C {lab_pin.sym} 120 150 3 0 {name=l9 sig_type=std_logic lab=A}
N 80 100 60 100 {lab=SB}
C {lab_pin.sym} 60 100 0 0 {name=l10 sig_type=std_logic lab=SB}
N 120 100 140 100 {lab=VSS}
C {lab_pin.sym} 140 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {A switch NMOS 1 um: ~2 kOhm with its PMOS, three in series stay under 100 ps at tt} 160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MPA
W=2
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
N 640 70 640 50 {lab=A}
C {lab_pin.sym} 640 50 1 0 {name=l12 sig_type=std_logic lab=A}
N 640 130 640 150 {lab=Y}
C {lab_pin.sym} 640 150 3 0 {name=l13 sig_type=std_logic lab=Y}
N 600 100 580 100 {lab=S}
C {lab_pin.sym} 580 100 0 0 {name=l14 sig_type=std_logic lab=S}
N 640 100 660 100 {lab=VDD}
C {lab_pin.sym} 660 100 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {A switch PMOS 2 um: equal rise and fall through the gate} 680 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MNB
W=1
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
N 1160 70 1160 50 {lab=Y}
C {lab_pin.sym} 1160 50 1 0 {name=l16 sig_type=std_logic lab=Y}
N 1160 130 1160 150 {lab=B}
C {lab_pin.sym} 1160 150 3 0 {name=l17 sig_type=std_logic lab=B}
N 1120 100 1100 100 {lab=S}
C {lab_pin.sym} 1100 100 0 0 {name=l18 sig_type=std_logic lab=S}
N 1160 100 1180 100 {lab=VSS}
C {lab_pin.sym} 1180 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {B switch NMOS, equal to MNA} 1200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MPB
W=2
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
N 120 270 120 250 {lab=B}
C {lab_pin.sym} 120 250 1 0 {name=l20 sig_type=std_logic lab=B}
N 120 330 120 350 {lab=Y}
C {lab_pin.sym} 120 350 3 0 {name=l21 sig_type=std_logic lab=Y}
N 80 300 60 300 {lab=SB}
C {lab_pin.sym} 60 300 0 0 {name=l22 sig_type=std_logic lab=SB}
N 120 300 140 300 {lab=VDD}
C {lab_pin.sym} 140 300 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {B switch PMOS, equal to MPA} 160 270 0 0 0.2 0.2 {}
