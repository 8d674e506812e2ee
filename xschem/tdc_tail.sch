v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_tail: tail switch of one sense stage, shared on the T net (use m=)} -40 -280 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p_A lab=A}
N -200 -200 -170 -200 {lab=A}
C {lab_pin.sym} -170 -200 0 1 {name=l1 sig_type=std_logic lab=A}
C {opin.sym} -200 -160 0 0 {name=p_Y lab=Y}
N -200 -160 -170 -160 {lab=Y}
C {lab_pin.sym} -170 -160 0 1 {name=l2 sig_type=std_logic lab=Y}
C {iopin.sym} -200 -120 0 0 {name=p_VDD lab=VDD}
N -200 -120 -170 -120 {lab=VDD}
C {lab_pin.sym} -170 -120 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p_VSS lab=VSS}
N -200 -80 -170 -80 {lab=VSS}
C {lab_pin.sym} -170 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN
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
N 120 70 120 50 {lab=Y}
C {lab_pin.sym} 120 50 1 0 {name=l100 sig_type=std_logic lab=Y}
N 120 130 120 150 {lab=VSS}
C {lab_pin.sym} 120 150 3 0 {name=l101 sig_type=std_logic lab=VSS}
N 80 100 60 100 {lab=A}
C {lab_pin.sym} 60 100 0 0 {name=l102 sig_type=std_logic lab=A}
N 120 100 140 100 {lab=VSS}
C {lab_pin.sym} 140 100 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {NMOS 2 um a sense stage: the tail it replaces, so the array discharges as fast as with its own tails} 160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MP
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
N 640 70 640 50 {lab=VDD}
C {lab_pin.sym} 640 50 1 0 {name=l104 sig_type=std_logic lab=VDD}
N 640 130 640 150 {lab=Y}
C {lab_pin.sym} 640 150 3 0 {name=l105 sig_type=std_logic lab=Y}
N 600 100 580 100 {lab=A}
C {lab_pin.sym} 580 100 0 0 {name=l106 sig_type=std_logic lab=A}
N 640 100 660 100 {lab=VDD}
C {lab_pin.sym} 660 100 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {PMOS 1 um a stage: only returns T to VDD within the precharge half period} 680 70 0 0 0.2 0.2 {}
