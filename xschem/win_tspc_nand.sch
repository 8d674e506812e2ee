v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {win_tspc_nand: single-phase clock flip-flop, Q = not (A and B)} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p_A lab=A}
N -400 -200 -370 -200 {lab=A}
C {lab_pin.sym} -370 -200 0 1 {name=l1 sig_type=std_logic lab=A}
C {ipin.sym} -400 -160 0 0 {name=p_B lab=B}
N -400 -160 -370 -160 {lab=B}
C {lab_pin.sym} -370 -160 0 1 {name=l2 sig_type=std_logic lab=B}
C {ipin.sym} -400 -120 0 0 {name=p_CK lab=CK}
N -400 -120 -370 -120 {lab=CK}
C {lab_pin.sym} -370 -120 0 1 {name=l3 sig_type=std_logic lab=CK}
C {opin.sym} -400 -80 0 0 {name=p_Q lab=Q}
N -400 -80 -370 -80 {lab=Q}
C {lab_pin.sym} -370 -80 0 1 {name=l4 sig_type=std_logic lab=Q}
C {iopin.sym} -400 -40 0 0 {name=p_VDD lab=VDD}
N -400 -40 -370 -40 {lab=VDD}
C {lab_pin.sym} -370 -40 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p_VSS lab=VSS}
N -400 0 -370 0 {lab=VSS}
C {lab_pin.sym} -370 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {x follows not (A and B) while CK is low and is sampled at the CK rise, as in win_tspc.} -400 60 0 0 0.25 0.25 {}
T {Held at 1, Q dips just after each CK rise.} -400 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MPA
W=1.0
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
N 20 210 20 190 {lab=VDD}
C {lab_pin.sym} 20 190 1 0 {name=l7 sig_type=std_logic lab=VDD}
N 20 270 20 290 {lab=x1}
C {lab_pin.sym} 20 290 3 0 {name=l8 sig_type=std_logic lab=x1}
N -20 240 -40 240 {lab=A}
C {lab_pin.sym} -40 240 0 0 {name=l9 sig_type=std_logic lab=A}
N 20 240 40 240 {lab=VDD}
C {lab_pin.sym} 40 240 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {parallel pfets 1.0: x rises within half a period at ss_hot} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 240 0 0 {name=MPB
W=1.0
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
N 440 210 440 190 {lab=VDD}
C {lab_pin.sym} 440 190 1 0 {name=l11 sig_type=std_logic lab=VDD}
N 440 270 440 290 {lab=x1}
C {lab_pin.sym} 440 290 3 0 {name=l12 sig_type=std_logic lab=x1}
N 400 240 380 240 {lab=B}
C {lab_pin.sym} 380 240 0 0 {name=l13 sig_type=std_logic lab=B}
N 440 240 460 240 {lab=VDD}
C {lab_pin.sym} 460 240 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {parallel pfet: same width} 480 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 0 {name=MP2
W=1.0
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
N 860 210 860 190 {lab=x1}
C {lab_pin.sym} 860 190 1 0 {name=l15 sig_type=std_logic lab=x1}
N 860 270 860 290 {lab=x}
C {lab_pin.sym} 860 290 3 0 {name=l16 sig_type=std_logic lab=x}
N 820 240 800 240 {lab=CK}
C {lab_pin.sym} 800 240 0 0 {name=l17 sig_type=std_logic lab=CK}
N 860 240 880 240 {lab=VDD}
C {lab_pin.sym} 880 240 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {clocked pfet: same width} 900 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 240 0 0 {name=MNA
W=1.0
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
N 1280 210 1280 190 {lab=x}
C {lab_pin.sym} 1280 190 1 0 {name=l19 sig_type=std_logic lab=x}
N 1280 270 1280 290 {lab=xn}
C {lab_pin.sym} 1280 290 3 0 {name=l20 sig_type=std_logic lab=xn}
N 1240 240 1220 240 {lab=A}
C {lab_pin.sym} 1220 240 0 0 {name=l21 sig_type=std_logic lab=A}
N 1280 240 1300 240 {lab=VSS}
C {lab_pin.sym} 1300 240 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {series nfets 1.0: fall near the unit inverter's} 1320 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNB
W=1.0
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
N 20 370 20 350 {lab=xn}
C {lab_pin.sym} 20 350 1 0 {name=l23 sig_type=std_logic lab=xn}
N 20 430 20 450 {lab=VSS}
C {lab_pin.sym} 20 450 3 0 {name=l24 sig_type=std_logic lab=VSS}
N -20 400 -40 400 {lab=B}
C {lab_pin.sym} -40 400 0 0 {name=l25 sig_type=std_logic lab=B}
N 20 400 40 400 {lab=VSS}
C {lab_pin.sym} 40 400 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {series nfet: same width} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MP3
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
N 440 370 440 350 {lab=VDD}
C {lab_pin.sym} 440 350 1 0 {name=l27 sig_type=std_logic lab=VDD}
N 440 430 440 450 {lab=y}
C {lab_pin.sym} 440 450 3 0 {name=l28 sig_type=std_logic lab=y}
N 400 400 380 400 {lab=CK}
C {lab_pin.sym} 380 400 0 0 {name=l29 sig_type=std_logic lab=CK}
N 440 400 460 400 {lab=VDD}
C {lab_pin.sym} 460 400 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {precharge: half of the evaluate path} 480 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=MN2
W=1.0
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
N 860 370 860 350 {lab=y}
C {lab_pin.sym} 860 350 1 0 {name=l31 sig_type=std_logic lab=y}
N 860 430 860 450 {lab=y1}
C {lab_pin.sym} 860 450 3 0 {name=l32 sig_type=std_logic lab=y1}
N 820 400 800 400 {lab=x}
C {lab_pin.sym} 800 400 0 0 {name=l33 sig_type=std_logic lab=x}
N 860 400 880 400 {lab=VSS}
C {lab_pin.sym} 880 400 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {evaluate nfets 1.0: y falls before the output stage fights it} 900 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=MN3
W=1.0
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
N 1280 370 1280 350 {lab=y1}
C {lab_pin.sym} 1280 350 1 0 {name=l35 sig_type=std_logic lab=y1}
N 1280 430 1280 450 {lab=VSS}
C {lab_pin.sym} 1280 450 3 0 {name=l36 sig_type=std_logic lab=VSS}
N 1240 400 1220 400 {lab=CK}
C {lab_pin.sym} 1220 400 0 0 {name=l37 sig_type=std_logic lab=CK}
N 1280 400 1300 400 {lab=VSS}
C {lab_pin.sym} 1300 400 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {clocked nfet: same width} 1320 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MP4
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
N 20 530 20 510 {lab=VDD}
C {lab_pin.sym} 20 510 1 0 {name=l39 sig_type=std_logic lab=VDD}
N 20 590 20 610 {lab=Q}
C {lab_pin.sym} 20 610 3 0 {name=l40 sig_type=std_logic lab=Q}
N -20 560 -40 560 {lab=y}
C {lab_pin.sym} -40 560 0 0 {name=l41 sig_type=std_logic lab=y}
N 20 560 40 560 {lab=VDD}
C {lab_pin.sym} 40 560 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {output pfet: unit inverter pfet} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 560 0 0 {name=MN4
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
N 440 530 440 510 {lab=Q}
C {lab_pin.sym} 440 510 1 0 {name=l43 sig_type=std_logic lab=Q}
N 440 590 440 610 {lab=z1}
C {lab_pin.sym} 440 610 3 0 {name=l44 sig_type=std_logic lab=z1}
N 400 560 380 560 {lab=CK}
C {lab_pin.sym} 380 560 0 0 {name=l45 sig_type=std_logic lab=CK}
N 440 560 460 560 {lab=VSS}
C {lab_pin.sym} 460 560 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {series nfets 1.3: the output pulls the select mux and latch input low within half a period at ss_hot} 480 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 560 0 0 {name=MN5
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
N 860 530 860 510 {lab=z1}
C {lab_pin.sym} 860 510 1 0 {name=l47 sig_type=std_logic lab=z1}
N 860 590 860 610 {lab=VSS}
C {lab_pin.sym} 860 610 3 0 {name=l48 sig_type=std_logic lab=VSS}
N 820 560 800 560 {lab=y}
C {lab_pin.sym} 800 560 0 0 {name=l49 sig_type=std_logic lab=y}
N 860 560 880 560 {lab=VSS}
C {lab_pin.sym} 880 560 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {series nfet: same width} 900 530 0 0 0.2 0.2 {}
