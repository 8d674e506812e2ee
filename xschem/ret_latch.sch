v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ret_latch: clocked-inverter latch, transparent while EN is high} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p_D lab=D}
N -400 -200 -370 -200 {lab=D}
C {lab_pin.sym} -370 -200 0 1 {name=l1 sig_type=std_logic lab=D}
C {ipin.sym} -400 -160 0 0 {name=p_EN lab=EN}
N -400 -160 -370 -160 {lab=EN}
C {lab_pin.sym} -370 -160 0 1 {name=l2 sig_type=std_logic lab=EN}
C {ipin.sym} -400 -120 0 0 {name=p_ENB lab=ENB}
N -400 -120 -370 -120 {lab=ENB}
C {lab_pin.sym} -370 -120 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {opin.sym} -400 -80 0 0 {name=p_Q lab=Q}
N -400 -80 -370 -80 {lab=Q}
C {lab_pin.sym} -370 -80 0 1 {name=l4 sig_type=std_logic lab=Q}
C {opin.sym} -400 -40 0 0 {name=p_QB lab=QB}
N -400 -40 -370 -40 {lab=QB}
C {lab_pin.sym} -370 -40 0 1 {name=l5 sig_type=std_logic lab=QB}
C {iopin.sym} -400 0 0 0 {name=p_VDD lab=VDD}
N -400 0 -370 0 {lab=VDD}
C {lab_pin.sym} -370 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p_VSS lab=VSS}
N -400 40 -370 40 {lab=VSS}
C {lab_pin.sym} -370 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {input: QB = not D while EN is high} 0 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MFP1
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
N 20 270 20 250 {lab=VDD}
C {lab_pin.sym} 20 250 1 0 {name=l8 sig_type=std_logic lab=VDD}
N 20 330 20 350 {lab=f_p}
C {lab_pin.sym} 20 350 3 0 {name=l9 sig_type=std_logic lab=f_p}
N -20 300 -40 300 {lab=D}
C {lab_pin.sym} -40 300 0 0 {name=l10 sig_type=std_logic lab=D}
N 20 300 40 300 {lab=VDD}
C {lab_pin.sym} 40 300 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {2x Wn: stacked pair, beats the keeper} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=MFP2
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
N 440 270 440 250 {lab=f_p}
C {lab_pin.sym} 440 250 1 0 {name=l12 sig_type=std_logic lab=f_p}
N 440 330 440 350 {lab=QB}
C {lab_pin.sym} 440 350 3 0 {name=l13 sig_type=std_logic lab=QB}
N 400 300 380 300 {lab=ENB}
C {lab_pin.sym} 380 300 0 0 {name=l14 sig_type=std_logic lab=ENB}
N 440 300 460 300 {lab=VDD}
C {lab_pin.sym} 460 300 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {enable device next to QB} 480 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MFN2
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
N 860 270 860 250 {lab=QB}
C {lab_pin.sym} 860 250 1 0 {name=l16 sig_type=std_logic lab=QB}
N 860 330 860 350 {lab=f_n}
C {lab_pin.sym} 860 350 3 0 {name=l17 sig_type=std_logic lab=f_n}
N 820 300 800 300 {lab=EN}
C {lab_pin.sym} 800 300 0 0 {name=l18 sig_type=std_logic lab=EN}
N 860 300 880 300 {lab=VSS}
C {lab_pin.sym} 880 300 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {unit} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MFN1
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
N 1280 270 1280 250 {lab=f_n}
C {lab_pin.sym} 1280 250 1 0 {name=l20 sig_type=std_logic lab=f_n}
N 1280 330 1280 350 {lab=VSS}
C {lab_pin.sym} 1280 350 3 0 {name=l21 sig_type=std_logic lab=VSS}
N 1240 300 1220 300 {lab=D}
C {lab_pin.sym} 1220 300 0 0 {name=l22 sig_type=std_logic lab=D}
N 1280 300 1300 300 {lab=VSS}
C {lab_pin.sym} 1300 300 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {unit} 1320 270 0 0 0.2 0.2 {}
T {output and keeper} 0 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MOP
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
N 20 670 20 650 {lab=VDD}
C {lab_pin.sym} 20 650 1 0 {name=l24 sig_type=std_logic lab=VDD}
N 20 730 20 750 {lab=Q}
C {lab_pin.sym} 20 750 3 0 {name=l25 sig_type=std_logic lab=Q}
N -20 700 -40 700 {lab=QB}
C {lab_pin.sym} -40 700 0 0 {name=l26 sig_type=std_logic lab=QB}
N 20 700 40 700 {lab=VDD}
C {lab_pin.sym} 40 700 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {unit inverter: drives the port} 60 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 0 {name=MON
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
N 440 670 440 650 {lab=Q}
C {lab_pin.sym} 440 650 1 0 {name=l28 sig_type=std_logic lab=Q}
N 440 730 440 750 {lab=VSS}
C {lab_pin.sym} 440 750 3 0 {name=l29 sig_type=std_logic lab=VSS}
N 400 700 380 700 {lab=QB}
C {lab_pin.sym} 380 700 0 0 {name=l30 sig_type=std_logic lab=QB}
N 440 700 460 700 {lab=VSS}
C {lab_pin.sym} 460 700 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {unit} 480 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 700 0 0 {name=MKP
W=0.42
L=1.0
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
N 860 670 860 650 {lab=VDD}
C {lab_pin.sym} 860 650 1 0 {name=l32 sig_type=std_logic lab=VDD}
N 860 730 860 750 {lab=QB}
C {lab_pin.sym} 860 750 3 0 {name=l33 sig_type=std_logic lab=QB}
N 820 700 800 700 {lab=Q}
C {lab_pin.sym} 800 700 0 0 {name=l34 sig_type=std_logic lab=Q}
N 860 700 880 700 {lab=VDD}
C {lab_pin.sym} 880 700 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {weak keeper, L 1 um: the input stack is 4x stronger} 900 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 700 0 0 {name=MKN
W=0.42
L=1.0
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
N 1280 670 1280 650 {lab=QB}
C {lab_pin.sym} 1280 650 1 0 {name=l36 sig_type=std_logic lab=QB}
N 1280 730 1280 750 {lab=VSS}
C {lab_pin.sym} 1280 750 3 0 {name=l37 sig_type=std_logic lab=VSS}
N 1240 700 1220 700 {lab=Q}
C {lab_pin.sym} 1220 700 0 0 {name=l38 sig_type=std_logic lab=Q}
N 1280 700 1300 700 {lab=VSS}
C {lab_pin.sym} 1300 700 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {weak keeper: holds QB when FREF stops} 1320 670 0 0 0.2 0.2 {}
