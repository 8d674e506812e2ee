v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_cc: weak cross-coupled inverter pair that holds the A and Abar lines in step (A and B complementary)} -40 -280 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p_A lab=A}
N -200 -200 -170 -200 {lab=A}
C {lab_pin.sym} -170 -200 0 1 {name=l1 sig_type=std_logic lab=A}
C {iopin.sym} -200 -160 0 0 {name=p_B lab=B}
N -200 -160 -170 -160 {lab=B}
C {lab_pin.sym} -170 -160 0 1 {name=l2 sig_type=std_logic lab=B}
C {iopin.sym} -200 -120 0 0 {name=p_VDD lab=VDD}
N -200 -120 -170 -120 {lab=VDD}
C {lab_pin.sym} -170 -120 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p_VSS lab=VSS}
N -200 -80 -170 -80 {lab=VSS}
C {lab_pin.sym} -170 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN1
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
N 120 70 120 50 {lab=B}
C {lab_pin.sym} 120 50 1 0 {name=l5 sig_type=std_logic lab=B}
N 120 130 120 150 {lab=VSS}
C {lab_pin.sym} 120 150 3 0 {name=l6 sig_type=std_logic lab=VSS}
N 80 100 60 100 {lab=A}
C {lab_pin.sym} 60 100 0 0 {name=l7 sig_type=std_logic lab=A}
N 120 100 140 100 {lab=VSS}
C {lab_pin.sym} 140 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum NMOS: pulls a lagging line into step within ~2 stages; a stronger pair fights each transition (0.5/1.25 um made a 2/5 stage 21% slower at ss_hot)} 160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MP1
W=0.84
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
C {lab_pin.sym} 640 50 1 0 {name=l9 sig_type=std_logic lab=VDD}
N 640 130 640 150 {lab=B}
C {lab_pin.sym} 640 150 3 0 {name=l10 sig_type=std_logic lab=B}
N 600 100 580 100 {lab=A}
C {lab_pin.sym} 580 100 0 0 {name=l11 sig_type=std_logic lab=A}
N 640 100 660 100 {lab=VDD}
C {lab_pin.sym} 660 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS 2x NMOS} 680 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MN2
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
N 1160 70 1160 50 {lab=A}
C {lab_pin.sym} 1160 50 1 0 {name=l13 sig_type=std_logic lab=A}
N 1160 130 1160 150 {lab=VSS}
C {lab_pin.sym} 1160 150 3 0 {name=l14 sig_type=std_logic lab=VSS}
N 1120 100 1100 100 {lab=B}
C {lab_pin.sym} 1100 100 0 0 {name=l15 sig_type=std_logic lab=B}
N 1160 100 1180 100 {lab=VSS}
C {lab_pin.sym} 1180 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {equal to MN1: the pair is symmetric} 1200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MP2
W=0.84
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
C {lab_pin.sym} 120 250 1 0 {name=l17 sig_type=std_logic lab=VDD}
N 120 330 120 350 {lab=A}
C {lab_pin.sym} 120 350 3 0 {name=l18 sig_type=std_logic lab=A}
N 80 300 60 300 {lab=B}
C {lab_pin.sym} 60 300 0 0 {name=l19 sig_type=std_logic lab=B}
N 120 300 140 300 {lab=VDD}
C {lab_pin.sym} 140 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {equal to MP1} 160 270 0 0 0.2 0.2 {}
