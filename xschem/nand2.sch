v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand2: static CMOS 2-input NAND, unit drive} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p_A lab=A}
N -200 -200 -170 -200 {lab=A}
C {lab_pin.sym} -170 -200 0 1 {name=l1 sig_type=std_logic lab=A}
C {ipin.sym} -200 -160 0 0 {name=p_B lab=B}
N -200 -160 -170 -160 {lab=B}
C {lab_pin.sym} -170 -160 0 1 {name=l2 sig_type=std_logic lab=B}
C {opin.sym} -200 -120 0 0 {name=p_Y lab=Y}
N -200 -120 -170 -120 {lab=Y}
C {lab_pin.sym} -170 -120 0 1 {name=l3 sig_type=std_logic lab=Y}
C {iopin.sym} -200 -80 0 0 {name=p_VDD lab=VDD}
N -200 -80 -170 -80 {lab=VDD}
C {lab_pin.sym} -170 -80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -40 0 0 {name=p_VSS lab=VSS}
N -200 -40 -170 -40 {lab=VSS}
C {lab_pin.sym} -170 -40 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA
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
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 1 0 {name=l6 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=Y}
C {lab_pin.sym} 20 50 3 0 {name=l7 sig_type=std_logic lab=Y}
N -20 0 -40 0 {lab=A}
C {lab_pin.sym} -40 0 0 0 {name=l8 sig_type=std_logic lab=A}
N 20 0 40 0 {lab=VDD}
C {lab_pin.sym} 40 0 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {pfet 1.3 = unit inverter pfet} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPB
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
N 440 -30 440 -50 {lab=VDD}
C {lab_pin.sym} 440 -50 1 0 {name=l10 sig_type=std_logic lab=VDD}
N 440 30 440 50 {lab=Y}
C {lab_pin.sym} 440 50 3 0 {name=l11 sig_type=std_logic lab=Y}
N 400 0 380 0 {lab=B}
C {lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=B}
N 440 0 460 0 {lab=VDD}
C {lab_pin.sym} 460 0 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {parallel pfet: same width} 480 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNA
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
N 20 130 20 110 {lab=Y}
C {lab_pin.sym} 20 110 1 0 {name=l14 sig_type=std_logic lab=Y}
N 20 190 20 210 {lab=m_s}
C {lab_pin.sym} 20 210 3 0 {name=l15 sig_type=std_logic lab=m_s}
N -20 160 -40 160 {lab=A}
C {lab_pin.sym} -40 160 0 0 {name=l16 sig_type=std_logic lab=A}
N 20 160 40 160 {lab=VSS}
C {lab_pin.sym} 40 160 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {series nfets 1.0: fall near the unit inverter's} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNB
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
N 20 290 20 270 {lab=m_s}
C {lab_pin.sym} 20 270 1 0 {name=l18 sig_type=std_logic lab=m_s}
N 20 350 20 370 {lab=VSS}
C {lab_pin.sym} 20 370 3 0 {name=l19 sig_type=std_logic lab=VSS}
N -20 320 -40 320 {lab=B}
C {lab_pin.sym} -40 320 0 0 {name=l20 sig_type=std_logic lab=B}
N 20 320 40 320 {lab=VSS}
C {lab_pin.sym} 40 320 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {series nfet: same width} 60 290 0 0 0.2 0.2 {}
