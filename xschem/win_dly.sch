v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {win_dly: slow inverter, long channel, for short delays} -40 -260 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MP
W=0.84
L=0.5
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
N 20 150 20 130 {lab=VDD}
C {lab_pin.sym} 20 130 1 0 {name=l5 sig_type=std_logic lab=VDD}
N 20 210 20 230 {lab=Y}
C {lab_pin.sym} 20 230 3 0 {name=l6 sig_type=std_logic lab=Y}
N -20 180 -40 180 {lab=A}
C {lab_pin.sym} -40 180 0 0 {name=l7 sig_type=std_logic lab=A}
N 20 180 40 180 {lab=VDD}
C {lab_pin.sym} 40 180 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {L 0.5: about three unit inverter delays; Wp 2x Wn} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 180 0 0 {name=MN
W=0.42
L=0.5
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
N 440 150 440 130 {lab=Y}
C {lab_pin.sym} 440 130 1 0 {name=l9 sig_type=std_logic lab=Y}
N 440 210 440 230 {lab=VSS}
C {lab_pin.sym} 440 230 3 0 {name=l10 sig_type=std_logic lab=VSS}
N 400 180 380 180 {lab=A}
C {lab_pin.sym} 380 180 0 0 {name=l11 sig_type=std_logic lab=A}
N 440 180 460 180 {lab=VSS}
C {lab_pin.sym} 460 180 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {L 0.5, minimum width} 480 150 0 0 0.2 0.2 {}
