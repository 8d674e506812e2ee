v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pred_sense: StrongARM sense amplifier, Q = 1 when D > DB at the CK rise, held while CK high} -40 -360 0 0 0.4 0.4 {}
C {ipin.sym} -200 -280 0 0 {name=p_D lab=D}
N -200 -280 -170 -280 {lab=D}
C {lab_pin.sym} -170 -280 0 1 {name=l1 sig_type=std_logic lab=D}
C {ipin.sym} -200 -240 0 0 {name=p_DB lab=DB}
N -200 -240 -170 -240 {lab=DB}
C {lab_pin.sym} -170 -240 0 1 {name=l2 sig_type=std_logic lab=DB}
C {ipin.sym} -200 -200 0 0 {name=p_CK lab=CK}
N -200 -200 -170 -200 {lab=CK}
C {lab_pin.sym} -170 -200 0 1 {name=l3 sig_type=std_logic lab=CK}
C {opin.sym} -200 -160 0 0 {name=p_Q lab=Q}
N -200 -160 -170 -160 {lab=Q}
C {lab_pin.sym} -170 -160 0 1 {name=l4 sig_type=std_logic lab=Q}
C {opin.sym} -200 -120 0 0 {name=p_QB lab=QB}
N -200 -120 -170 -120 {lab=QB}
C {lab_pin.sym} -170 -120 0 1 {name=l5 sig_type=std_logic lab=QB}
C {iopin.sym} -200 -80 0 0 {name=p_VDD lab=VDD}
N -200 -80 -170 -80 {lab=VDD}
C {lab_pin.sym} -170 -80 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -40 0 0 {name=p_VSS lab=VSS}
N -200 -40 -170 -40 {lab=VSS}
C {lab_pin.sym} -170 -40 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MT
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
model=nfet_01v8
spiceprefix=X}
N 120 70 120 50 {lab=T}
C {lab_pin.sym} 120 50 1 0 {name=l8 sig_type=std_logic lab=T}
N 120 130 120 150 {lab=VSS}
C {lab_pin.sym} 120 150 3 0 {name=l9 sig_type=std_logic lab=VSS}
N 80 100 60 100 {lab=CK}
C {lab_pin.sym} 60 100 0 0 {name=l10 sig_type=std_logic lab=CK}
N 120 100 140 100 {lab=VSS}
C {lab_pin.sym} 140 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {tail 2 um: twice one input device, so the pair limits the regeneration start} 160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MI1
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
N 640 70 640 50 {lab=X1}
C {lab_pin.sym} 640 50 1 0 {name=l12 sig_type=std_logic lab=X1}
N 640 130 640 150 {lab=T}
C {lab_pin.sym} 640 150 3 0 {name=l13 sig_type=std_logic lab=T}
N 600 100 580 100 {lab=D}
C {lab_pin.sym} 580 100 0 0 {name=l14 sig_type=std_logic lab=D}
N 640 100 660 100 {lab=VSS}
C {lab_pin.sym} 660 100 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {input 1 um: loads a tap as a TDC flop does} 680 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MI2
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
N 1160 70 1160 50 {lab=X2}
C {lab_pin.sym} 1160 50 1 0 {name=l16 sig_type=std_logic lab=X2}
N 1160 130 1160 150 {lab=T}
C {lab_pin.sym} 1160 150 3 0 {name=l17 sig_type=std_logic lab=T}
N 1120 100 1100 100 {lab=DB}
C {lab_pin.sym} 1100 100 0 0 {name=l18 sig_type=std_logic lab=DB}
N 1160 100 1180 100 {lab=VSS}
C {lab_pin.sym} 1180 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {input, equal to MI1} 1200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MN1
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
N 120 270 120 250 {lab=QB}
C {lab_pin.sym} 120 250 1 0 {name=l20 sig_type=std_logic lab=QB}
N 120 330 120 350 {lab=X1}
C {lab_pin.sym} 120 350 3 0 {name=l21 sig_type=std_logic lab=X1}
N 80 300 60 300 {lab=Q}
C {lab_pin.sym} 60 300 0 0 {name=l22 sig_type=std_logic lab=Q}
N 120 300 140 300 {lab=VSS}
C {lab_pin.sym} 140 300 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS 1 um: regeneration ~10 ps at tt} 160 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=MN2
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
N 640 270 640 250 {lab=Q}
C {lab_pin.sym} 640 250 1 0 {name=l24 sig_type=std_logic lab=Q}
N 640 330 640 350 {lab=X2}
C {lab_pin.sym} 640 350 3 0 {name=l25 sig_type=std_logic lab=X2}
N 600 300 580 300 {lab=QB}
C {lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=QB}
N 640 300 660 300 {lab=VSS}
C {lab_pin.sym} 660 300 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS, equal to MN1} 680 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 300 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X}
N 1160 270 1160 250 {lab=VDD}
C {lab_pin.sym} 1160 250 1 0 {name=l28 sig_type=std_logic lab=VDD}
N 1160 330 1160 350 {lab=QB}
C {lab_pin.sym} 1160 350 3 0 {name=l29 sig_type=std_logic lab=QB}
N 1120 300 1100 300 {lab=Q}
C {lab_pin.sym} 1100 300 0 0 {name=l30 sig_type=std_logic lab=Q}
N 1160 300 1180 300 {lab=VDD}
C {lab_pin.sym} 1180 300 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {cross-coupled PMOS 1 um: holds the high side while CK is high} 1200 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X}
N 120 470 120 450 {lab=VDD}
C {lab_pin.sym} 120 450 1 0 {name=l32 sig_type=std_logic lab=VDD}
N 120 530 120 550 {lab=Q}
C {lab_pin.sym} 120 550 3 0 {name=l33 sig_type=std_logic lab=Q}
N 80 500 60 500 {lab=QB}
C {lab_pin.sym} 60 500 0 0 {name=l34 sig_type=std_logic lab=QB}
N 120 500 140 500 {lab=VDD}
C {lab_pin.sym} 140 500 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {cross-coupled PMOS, equal to MP1} 160 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 500 0 0 {name=MR1
W=0.42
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
N 640 470 640 450 {lab=VDD}
C {lab_pin.sym} 640 450 1 0 {name=l36 sig_type=std_logic lab=VDD}
N 640 530 640 550 {lab=QB}
C {lab_pin.sym} 640 550 3 0 {name=l37 sig_type=std_logic lab=QB}
N 600 500 580 500 {lab=CK}
C {lab_pin.sym} 580 500 0 0 {name=l38 sig_type=std_logic lab=CK}
N 640 500 660 500 {lab=VDD}
C {lab_pin.sym} 660 500 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {precharge QB, minimum: the CK-low half period resets it} 680 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 500 0 0 {name=MR2
W=0.42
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
N 1160 470 1160 450 {lab=VDD}
C {lab_pin.sym} 1160 450 1 0 {name=l40 sig_type=std_logic lab=VDD}
N 1160 530 1160 550 {lab=Q}
C {lab_pin.sym} 1160 550 3 0 {name=l41 sig_type=std_logic lab=Q}
N 1120 500 1100 500 {lab=CK}
C {lab_pin.sym} 1100 500 0 0 {name=l42 sig_type=std_logic lab=CK}
N 1160 500 1180 500 {lab=VDD}
C {lab_pin.sym} 1180 500 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {precharge Q, minimum} 1200 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MK1
W=0.42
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
N 120 670 120 650 {lab=QB}
C {lab_pin.sym} 120 650 1 0 {name=l44 sig_type=std_logic lab=QB}
N 120 730 120 750 {lab=T}
C {lab_pin.sym} 120 750 3 0 {name=l45 sig_type=std_logic lab=T}
N 80 700 60 700 {lab=Q}
C {lab_pin.sym} 60 700 0 0 {name=l46 sig_type=std_logic lab=Q}
N 120 700 140 700 {lab=VSS}
C {lab_pin.sym} 140 700 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {keeper, minimum: ends the decision once a phase edge inside the aperture has cut its input device off (R24)} 160 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 700 0 0 {name=MK2
W=0.42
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
N 640 670 640 650 {lab=Q}
C {lab_pin.sym} 640 650 1 0 {name=l48 sig_type=std_logic lab=Q}
N 640 730 640 750 {lab=T}
C {lab_pin.sym} 640 750 3 0 {name=l49 sig_type=std_logic lab=T}
N 600 700 580 700 {lab=QB}
C {lab_pin.sym} 580 700 0 0 {name=l50 sig_type=std_logic lab=QB}
N 640 700 660 700 {lab=VSS}
C {lab_pin.sym} 660 700 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {keeper, equal to MK1; 1 um keepers outweigh the input pair and move the decision by tens of ps} 680 670 0 0 0.2 0.2 {}
