v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cnt_inv: unit inverter of the counter} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p_A lab=A}
N -400 -200 -370 -200 {lab=A}
C {lab_pin.sym} -370 -200 0 1 {name=l1 sig_type=std_logic lab=A}
C {opin.sym} -400 -160 0 0 {name=p_Y lab=Y}
N -400 -160 -370 -160 {lab=Y}
C {lab_pin.sym} -370 -160 0 1 {name=l2 sig_type=std_logic lab=Y}
C {iopin.sym} -400 -120 0 0 {name=p_VDD lab=VDD}
N -400 -120 -370 -120 {lab=VDD}
C {lab_pin.sym} -370 -120 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p_VSS lab=VSS}
N -400 -80 -370 -80 {lab=VSS}
C {lab_pin.sym} -370 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {The same as the shared inv, under its own name. ngspice 45 can drop the subcircuits that follow} -400 0 0 0 0.25 0.25 {}
T {a repeated one, and a bench that joins the counter with other blocks repeats inv.} -400 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP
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
C {lab_pin.sym} 20 250 1 0 {name=l5 sig_type=std_logic lab=VDD}
N 20 330 20 350 {lab=Y}
C {lab_pin.sym} 20 350 3 0 {name=l6 sig_type=std_logic lab=Y}
N -20 300 -40 300 {lab=A}
C {lab_pin.sym} -40 300 0 0 {name=l7 sig_type=std_logic lab=A}
N 20 300 40 300 {lab=VDD}
C {lab_pin.sym} 40 300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {2x Wn: rise and fall about equal at tt} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MN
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
N 440 270 440 250 {lab=Y}
C {lab_pin.sym} 440 250 1 0 {name=l9 sig_type=std_logic lab=Y}
N 440 330 440 350 {lab=VSS}
C {lab_pin.sym} 440 350 3 0 {name=l10 sig_type=std_logic lab=VSS}
N 400 300 380 300 {lab=A}
C {lab_pin.sym} 380 300 0 0 {name=l11 sig_type=std_logic lab=A}
N 440 300 460 300 {lab=VSS}
C {lab_pin.sym} 460 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {unit drive of the DCO-rate logic} 480 270 0 0 0.2 0.2 {}
