v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_split: CKVP into the two line inputs through an input inverter, YA = not CK, YB = CK, with equal delays (two inverters against TG + inverter)} -40 -320 0 0 0.4 0.4 {}
C {ipin.sym} -200 -240 0 0 {name=p_CK lab=CK}
N -200 -240 -170 -240 {lab=CK}
C {lab_pin.sym} -170 -240 0 1 {name=l1 sig_type=std_logic lab=CK}
C {opin.sym} -200 -200 0 0 {name=p_YA lab=YA}
N -200 -200 -170 -200 {lab=YA}
C {lab_pin.sym} -170 -200 0 1 {name=l2 sig_type=std_logic lab=YA}
C {opin.sym} -200 -160 0 0 {name=p_YB lab=YB}
N -200 -160 -170 -160 {lab=YB}
C {lab_pin.sym} -170 -160 0 1 {name=l3 sig_type=std_logic lab=YB}
C {iopin.sym} -200 -120 0 0 {name=p_VDD lab=VDD}
N -200 -120 -170 -120 {lab=VDD}
C {lab_pin.sym} -170 -120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p_VSS lab=VSS}
N -200 -80 -170 -80 {lab=VSS}
C {lab_pin.sym} -170 -80 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN1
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
model=nfet_01v8
spiceprefix=X}
N 120 70 120 50 {lab=X}
C {lab_pin.sym} 120 50 1 0 {name=l6 sig_type=std_logic lab=X}
N 120 130 120 150 {lab=VSS}
C {lab_pin.sym} 120 150 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 80 100 60 100 {lab=CKI}
C {lab_pin.sym} 60 100 0 0 {name=l8 sig_type=std_logic lab=CKI}
N 120 100 140 100 {lab=VSS}
C {lab_pin.sym} 140 100 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {first inverter of the YA path, 1.3/2.6 um: fan-out ~3 into MN2/MP2} 160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MP1
W=2.6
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
C {lab_pin.sym} 640 50 1 0 {name=l10 sig_type=std_logic lab=VDD}
N 640 130 640 150 {lab=X}
C {lab_pin.sym} 640 150 3 0 {name=l11 sig_type=std_logic lab=X}
N 600 100 580 100 {lab=CKI}
C {lab_pin.sym} 580 100 0 0 {name=l12 sig_type=std_logic lab=CKI}
N 640 100 660 100 {lab=VDD}
C {lab_pin.sym} 660 100 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {PMOS 2x NMOS, as the unit inverter} 680 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MN2
W=2.6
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
N 1160 70 1160 50 {lab=YA}
C {lab_pin.sym} 1160 50 1 0 {name=l14 sig_type=std_logic lab=YA}
N 1160 130 1160 150 {lab=VSS}
C {lab_pin.sym} 1160 150 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 1120 100 1100 100 {lab=X}
C {lab_pin.sym} 1100 100 0 0 {name=l16 sig_type=std_logic lab=X}
N 1160 100 1180 100 {lab=VSS}
C {lab_pin.sym} 1180 100 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {YA driver 2.6/5.2 um: drives line A's first stage (~20 fF)} 1200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MP2
W=5.2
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
N 120 270 120 250 {lab=VDD}
C {lab_pin.sym} 120 250 1 0 {name=l18 sig_type=std_logic lab=VDD}
N 120 330 120 350 {lab=YA}
C {lab_pin.sym} 120 350 3 0 {name=l19 sig_type=std_logic lab=YA}
N 80 300 60 300 {lab=X}
C {lab_pin.sym} 60 300 0 0 {name=l20 sig_type=std_logic lab=X}
N 120 300 140 300 {lab=VDD}
C {lab_pin.sym} 140 300 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {PMOS 2x NMOS} 160 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=MNT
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
N 640 270 640 250 {lab=Y}
C {lab_pin.sym} 640 250 1 0 {name=l22 sig_type=std_logic lab=Y}
N 640 330 640 350 {lab=CKI}
C {lab_pin.sym} 640 350 3 0 {name=l23 sig_type=std_logic lab=CKI}
N 600 300 580 300 {lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l24 sig_type=std_logic lab=VDD}
N 640 300 660 300 {lab=VSS}
C {lab_pin.sym} 660 300 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {always-on transmission gate 1/2 um: stands in for MN1/MP1's delay in the YB path} 680 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 300 0 0 {name=MPT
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
N 1160 270 1160 250 {lab=CKI}
C {lab_pin.sym} 1160 250 1 0 {name=l26 sig_type=std_logic lab=CKI}
N 1160 330 1160 350 {lab=Y}
C {lab_pin.sym} 1160 350 3 0 {name=l27 sig_type=std_logic lab=Y}
N 1120 300 1100 300 {lab=VSS}
C {lab_pin.sym} 1100 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 1160 300 1180 300 {lab=VDD}
C {lab_pin.sym} 1180 300 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {TG PMOS 2 um: equal rise and fall through the gate} 1200 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MN3
W=2.6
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
N 120 470 120 450 {lab=YB}
C {lab_pin.sym} 120 450 1 0 {name=l30 sig_type=std_logic lab=YB}
N 120 530 120 550 {lab=VSS}
C {lab_pin.sym} 120 550 3 0 {name=l31 sig_type=std_logic lab=VSS}
N 80 500 60 500 {lab=Y}
C {lab_pin.sym} 60 500 0 0 {name=l32 sig_type=std_logic lab=Y}
N 120 500 140 500 {lab=VSS}
C {lab_pin.sym} 140 500 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {YB driver, equal to MN2} 160 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 500 0 0 {name=MP3
W=5.2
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
C {lab_pin.sym} 640 450 1 0 {name=l34 sig_type=std_logic lab=VDD}
N 640 530 640 550 {lab=YB}
C {lab_pin.sym} 640 550 3 0 {name=l35 sig_type=std_logic lab=YB}
N 600 500 580 500 {lab=Y}
C {lab_pin.sym} 580 500 0 0 {name=l36 sig_type=std_logic lab=Y}
N 640 500 660 500 {lab=VDD}
C {lab_pin.sym} 660 500 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {equal to MP2} 680 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MN0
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
N 120 670 120 650 {lab=CKI}
C {lab_pin.sym} 120 650 1 0 {name=l100 sig_type=std_logic lab=CKI}
N 120 730 120 750 {lab=VSS}
C {lab_pin.sym} 120 750 3 0 {name=l101 sig_type=std_logic lab=VSS}
N 80 700 60 700 {lab=CK}
C {lab_pin.sym} 60 700 0 0 {name=l102 sig_type=std_logic lab=CK}
N 120 700 140 700 {lab=VSS}
C {lab_pin.sym} 140 700 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {input inverter 2/4 um: both paths start from its edge, whatever CKVP's slope; with CKVP's own edge the TG path came ~20 ps after the inverter path at ss, -40 C} 160 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 700 0 0 {name=MP0
W=4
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
N 640 670 640 650 {lab=VDD}
C {lab_pin.sym} 640 650 1 0 {name=l104 sig_type=std_logic lab=VDD}
N 640 730 640 750 {lab=CKI}
C {lab_pin.sym} 640 750 3 0 {name=l105 sig_type=std_logic lab=CKI}
N 600 700 580 700 {lab=CK}
C {lab_pin.sym} 580 700 0 0 {name=l106 sig_type=std_logic lab=CK}
N 640 700 660 700 {lab=VDD}
C {lab_pin.sym} 660 700 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {PMOS 2x NMOS} 680 670 0 0 0.2 0.2 {}
