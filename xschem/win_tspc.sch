v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {win_tspc: single-phase clock flip-flop, rising edge, QB = not D} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p_D lab=D}
N -400 -200 -370 -200 {lab=D}
C {lab_pin.sym} -370 -200 0 1 {name=l1 sig_type=std_logic lab=D}
C {ipin.sym} -400 -160 0 0 {name=p_CK lab=CK}
N -400 -160 -370 -160 {lab=CK}
C {lab_pin.sym} -370 -160 0 1 {name=l2 sig_type=std_logic lab=CK}
C {opin.sym} -400 -120 0 0 {name=p_QB lab=QB}
N -400 -120 -370 -120 {lab=QB}
C {lab_pin.sym} -370 -120 0 1 {name=l3 sig_type=std_logic lab=QB}
C {iopin.sym} -400 -80 0 0 {name=p_VDD lab=VDD}
N -400 -80 -370 -80 {lab=VDD}
C {lab_pin.sym} -370 -80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p_VSS lab=VSS}
N -400 -40 -370 -40 {lab=VSS}
C {lab_pin.sym} -370 -40 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {x follows not D while CK is low; y is precharged then and evaluates at the CK rise;} -400 60 0 0 0.25 0.25 {}
T {QB holds on its own capacitance while CK is low. Held at 1, QB dips just after each CK rise:} -400 90 0 0 0.25 0.25 {}
T {use it only where the next sample is a full period away.} -400 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 270 0 0 {name=MP1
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
N 20 240 20 220 {lab=VDD}
C {lab_pin.sym} 20 220 1 0 {name=l6 sig_type=std_logic lab=VDD}
N 20 300 20 320 {lab=x1}
C {lab_pin.sym} 20 320 3 0 {name=l7 sig_type=std_logic lab=x1}
N -20 270 -40 270 {lab=D}
C {lab_pin.sym} -40 270 0 0 {name=l8 sig_type=std_logic lab=D}
N 20 270 40 270 {lab=VDD}
C {lab_pin.sym} 40 270 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {series pfets 1.0: x rises within half a period at ss_hot} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 270 0 0 {name=MP2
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
N 440 240 440 220 {lab=x1}
C {lab_pin.sym} 440 220 1 0 {name=l10 sig_type=std_logic lab=x1}
N 440 300 440 320 {lab=x}
C {lab_pin.sym} 440 320 3 0 {name=l11 sig_type=std_logic lab=x}
N 400 270 380 270 {lab=CK}
C {lab_pin.sym} 380 270 0 0 {name=l12 sig_type=std_logic lab=CK}
N 440 270 460 270 {lab=VDD}
C {lab_pin.sym} 460 270 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {clocked pfet: same width} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 270 0 0 {name=MN1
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
N 860 240 860 220 {lab=x}
C {lab_pin.sym} 860 220 1 0 {name=l14 sig_type=std_logic lab=x}
N 860 300 860 320 {lab=VSS}
C {lab_pin.sym} 860 320 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 820 270 800 270 {lab=D}
C {lab_pin.sym} 800 270 0 0 {name=l16 sig_type=std_logic lab=D}
N 860 270 880 270 {lab=VSS}
C {lab_pin.sym} 880 270 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {unit nfet} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 270 0 0 {name=MP3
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
N 1280 240 1280 220 {lab=VDD}
C {lab_pin.sym} 1280 220 1 0 {name=l18 sig_type=std_logic lab=VDD}
N 1280 300 1280 320 {lab=y}
C {lab_pin.sym} 1280 320 3 0 {name=l19 sig_type=std_logic lab=y}
N 1240 270 1220 270 {lab=CK}
C {lab_pin.sym} 1220 270 0 0 {name=l20 sig_type=std_logic lab=CK}
N 1280 270 1300 270 {lab=VDD}
C {lab_pin.sym} 1300 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {precharge: half of the evaluate path} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 430 0 0 {name=MN2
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
N 20 400 20 380 {lab=y}
C {lab_pin.sym} 20 380 1 0 {name=l22 sig_type=std_logic lab=y}
N 20 460 20 480 {lab=y1}
C {lab_pin.sym} 20 480 3 0 {name=l23 sig_type=std_logic lab=y1}
N -20 430 -40 430 {lab=x}
C {lab_pin.sym} -40 430 0 0 {name=l24 sig_type=std_logic lab=x}
N 20 430 40 430 {lab=VSS}
C {lab_pin.sym} 40 430 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {evaluate nfets 1.0: y falls before the output stage fights it} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 430 0 0 {name=MN3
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
N 440 400 440 380 {lab=y1}
C {lab_pin.sym} 440 380 1 0 {name=l26 sig_type=std_logic lab=y1}
N 440 460 440 480 {lab=VSS}
C {lab_pin.sym} 440 480 3 0 {name=l27 sig_type=std_logic lab=VSS}
N 400 430 380 430 {lab=CK}
C {lab_pin.sym} 380 430 0 0 {name=l28 sig_type=std_logic lab=CK}
N 440 430 460 430 {lab=VSS}
C {lab_pin.sym} 460 430 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {clocked nfet: same width} 480 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 430 0 0 {name=MP4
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
N 860 400 860 380 {lab=VDD}
C {lab_pin.sym} 860 380 1 0 {name=l30 sig_type=std_logic lab=VDD}
N 860 460 860 480 {lab=QB}
C {lab_pin.sym} 860 480 3 0 {name=l31 sig_type=std_logic lab=QB}
N 820 430 800 430 {lab=y}
C {lab_pin.sym} 800 430 0 0 {name=l32 sig_type=std_logic lab=y}
N 860 430 880 430 {lab=VDD}
C {lab_pin.sym} 880 430 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {output pfet: unit inverter pfet} 900 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 430 0 0 {name=MN4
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
N 1280 400 1280 380 {lab=QB}
C {lab_pin.sym} 1280 380 1 0 {name=l34 sig_type=std_logic lab=QB}
N 1280 460 1280 480 {lab=z1}
C {lab_pin.sym} 1280 480 3 0 {name=l35 sig_type=std_logic lab=z1}
N 1240 430 1220 430 {lab=CK}
C {lab_pin.sym} 1220 430 0 0 {name=l36 sig_type=std_logic lab=CK}
N 1280 430 1300 430 {lab=VSS}
C {lab_pin.sym} 1300 430 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {series nfets 1.3: the output pulls the select mux and latch input low within half a period at ss_hot} 1320 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 590 0 0 {name=MN5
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
N 20 560 20 540 {lab=z1}
C {lab_pin.sym} 20 540 1 0 {name=l38 sig_type=std_logic lab=z1}
N 20 620 20 640 {lab=VSS}
C {lab_pin.sym} 20 640 3 0 {name=l39 sig_type=std_logic lab=VSS}
N -20 590 -40 590 {lab=y}
C {lab_pin.sym} -40 590 0 0 {name=l40 sig_type=std_logic lab=y}
N 20 590 40 590 {lab=VSS}
C {lab_pin.sym} 40 590 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {series nfet: same width} 60 560 0 0 0.2 0.2 {}
