v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ret_dff: C2MOS flip-flop, rising edge, own clock inverter} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p_D lab=D}
N -400 -200 -370 -200 {lab=D}
C {lab_pin.sym} -370 -200 0 1 {name=l1 sig_type=std_logic lab=D}
C {ipin.sym} -400 -160 0 0 {name=p_CK lab=CK}
N -400 -160 -370 -160 {lab=CK}
C {lab_pin.sym} -370 -160 0 1 {name=l2 sig_type=std_logic lab=CK}
C {opin.sym} -400 -120 0 0 {name=p_Q lab=Q}
N -400 -120 -370 -120 {lab=Q}
C {lab_pin.sym} -370 -120 0 1 {name=l3 sig_type=std_logic lab=Q}
C {iopin.sym} -400 -80 0 0 {name=p_VDD lab=VDD}
N -400 -80 -370 -80 {lab=VDD}
C {lab_pin.sym} -370 -80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p_VSS lab=VSS}
N -400 -40 -370 -40 {lab=VSS}
C {lab_pin.sym} -370 -40 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {local clock: ckb = not CK; D rising is taken when ckb falls} 0 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MCP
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
C {lab_pin.sym} 20 250 1 0 {name=l6 sig_type=std_logic lab=VDD}
N 20 330 20 350 {lab=ckb}
C {lab_pin.sym} 20 350 3 0 {name=l7 sig_type=std_logic lab=ckb}
N -20 300 -40 300 {lab=CK}
C {lab_pin.sym} -40 300 0 0 {name=l8 sig_type=std_logic lab=CK}
N 20 300 40 300 {lab=VDD}
C {lab_pin.sym} 40 300 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {2x Wn: ckb edges balanced} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MCN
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
N 440 270 440 250 {lab=ckb}
C {lab_pin.sym} 440 250 1 0 {name=l10 sig_type=std_logic lab=ckb}
N 440 330 440 350 {lab=VSS}
C {lab_pin.sym} 440 350 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 400 300 380 300 {lab=CK}
C {lab_pin.sym} 380 300 0 0 {name=l12 sig_type=std_logic lab=CK}
N 440 300 460 300 {lab=VSS}
C {lab_pin.sym} 460 300 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {unit: drives two enable gates} 480 270 0 0 0.2 0.2 {}
T {master: x = not D while CK is low; no keeper, x is held half a DCO period} 0 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MMP1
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
C {lab_pin.sym} 20 650 1 0 {name=l14 sig_type=std_logic lab=VDD}
N 20 730 20 750 {lab=m_p}
C {lab_pin.sym} 20 750 3 0 {name=l15 sig_type=std_logic lab=m_p}
N -20 700 -40 700 {lab=D}
C {lab_pin.sym} -40 700 0 0 {name=l16 sig_type=std_logic lab=D}
N 20 700 40 700 {lab=VDD}
C {lab_pin.sym} 40 700 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {2x Wn: stacked pair} 60 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 700 0 0 {name=MMP2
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
N 440 670 440 650 {lab=m_p}
C {lab_pin.sym} 440 650 1 0 {name=l18 sig_type=std_logic lab=m_p}
N 440 730 440 750 {lab=x}
C {lab_pin.sym} 440 750 3 0 {name=l19 sig_type=std_logic lab=x}
N 400 700 380 700 {lab=CK}
C {lab_pin.sym} 380 700 0 0 {name=l20 sig_type=std_logic lab=CK}
N 440 700 460 700 {lab=VDD}
C {lab_pin.sym} 460 700 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {clock device next to x} 480 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 700 0 0 {name=MMN2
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
N 860 670 860 650 {lab=x}
C {lab_pin.sym} 860 650 1 0 {name=l22 sig_type=std_logic lab=x}
N 860 730 860 750 {lab=m_n}
C {lab_pin.sym} 860 750 3 0 {name=l23 sig_type=std_logic lab=m_n}
N 820 700 800 700 {lab=ckb}
C {lab_pin.sym} 800 700 0 0 {name=l24 sig_type=std_logic lab=ckb}
N 860 700 880 700 {lab=VSS}
C {lab_pin.sym} 880 700 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {unit: x falls for D rising} 900 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 700 0 0 {name=MMN1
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
N 1280 670 1280 650 {lab=m_n}
C {lab_pin.sym} 1280 650 1 0 {name=l26 sig_type=std_logic lab=m_n}
N 1280 730 1280 750 {lab=VSS}
C {lab_pin.sym} 1280 750 3 0 {name=l27 sig_type=std_logic lab=VSS}
N 1240 700 1220 700 {lab=D}
C {lab_pin.sym} 1220 700 0 0 {name=l28 sig_type=std_logic lab=D}
N 1280 700 1300 700 {lab=VSS}
C {lab_pin.sym} 1300 700 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {unit} 1320 670 0 0 0.2 0.2 {}
T {slave: Q = not x while CK is high; either clock overlap leaves no race path} 0 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MSP1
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
N 20 1070 20 1050 {lab=VDD}
C {lab_pin.sym} 20 1050 1 0 {name=l30 sig_type=std_logic lab=VDD}
N 20 1130 20 1150 {lab=s_p}
C {lab_pin.sym} 20 1150 3 0 {name=l31 sig_type=std_logic lab=s_p}
N -20 1100 -40 1100 {lab=x}
C {lab_pin.sym} -40 1100 0 0 {name=l32 sig_type=std_logic lab=x}
N 20 1100 40 1100 {lab=VDD}
C {lab_pin.sym} 40 1100 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {2x Wn: stacked pair} 60 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=MSP2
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
N 440 1070 440 1050 {lab=s_p}
C {lab_pin.sym} 440 1050 1 0 {name=l34 sig_type=std_logic lab=s_p}
N 440 1130 440 1150 {lab=Q}
C {lab_pin.sym} 440 1150 3 0 {name=l35 sig_type=std_logic lab=Q}
N 400 1100 380 1100 {lab=ckb}
C {lab_pin.sym} 380 1100 0 0 {name=l36 sig_type=std_logic lab=ckb}
N 440 1100 460 1100 {lab=VDD}
C {lab_pin.sym} 460 1100 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {clock device next to Q} 480 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MSN2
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
N 860 1070 860 1050 {lab=Q}
C {lab_pin.sym} 860 1050 1 0 {name=l38 sig_type=std_logic lab=Q}
N 860 1130 860 1150 {lab=s_n}
C {lab_pin.sym} 860 1150 3 0 {name=l39 sig_type=std_logic lab=s_n}
N 820 1100 800 1100 {lab=CK}
C {lab_pin.sym} 800 1100 0 0 {name=l40 sig_type=std_logic lab=CK}
N 860 1100 880 1100 {lab=VSS}
C {lab_pin.sym} 880 1100 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {unit: Q drives one or two unit gates} 900 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=MSN1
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
N 1280 1070 1280 1050 {lab=s_n}
C {lab_pin.sym} 1280 1050 1 0 {name=l42 sig_type=std_logic lab=s_n}
N 1280 1130 1280 1150 {lab=VSS}
C {lab_pin.sym} 1280 1150 3 0 {name=l43 sig_type=std_logic lab=VSS}
N 1240 1100 1220 1100 {lab=x}
C {lab_pin.sym} 1220 1100 0 0 {name=l44 sig_type=std_logic lab=x}
N 1280 1100 1300 1100 {lab=VSS}
C {lab_pin.sym} 1300 1100 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {unit} 1320 1070 0 0 0.2 0.2 {}
