v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {win_latch: static D latch, open while CK is low, QB = not D} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p_D lab=D}
N -400 -200 -370 -200 {lab=D}
C {lab_pin.sym} -370 -200 0 1 {name=l1 sig_type=std_logic lab=D}
C {ipin.sym} -400 -160 0 0 {name=p_CK lab=CK}
N -400 -160 -370 -160 {lab=CK}
C {lab_pin.sym} -370 -160 0 1 {name=l2 sig_type=std_logic lab=CK}
C {ipin.sym} -400 -120 0 0 {name=p_CKB lab=CKB}
N -400 -120 -370 -120 {lab=CKB}
C {lab_pin.sym} -370 -120 0 1 {name=l3 sig_type=std_logic lab=CKB}
C {opin.sym} -400 -80 0 0 {name=p_QB lab=QB}
N -400 -80 -370 -80 {lab=QB}
C {lab_pin.sym} -370 -80 0 1 {name=l4 sig_type=std_logic lab=QB}
C {iopin.sym} -400 -40 0 0 {name=p_VDD lab=VDD}
N -400 -40 -370 -40 {lab=VDD}
C {lab_pin.sym} -370 -40 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p_VSS lab=VSS}
N -400 0 -370 0 {lab=VSS}
C {lab_pin.sym} -370 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {The keeper is a clocked inverter, off while the TG is open, so the two never fight.} -400 60 0 0 0.25 0.25 {}
T {CKB is the caller's not CK; CK itself closes the pfet first.} -400 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MTP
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
N 20 210 20 190 {lab=D}
C {lab_pin.sym} 20 190 1 0 {name=l7 sig_type=std_logic lab=D}
N 20 270 20 290 {lab=l}
C {lab_pin.sym} 20 290 3 0 {name=l8 sig_type=std_logic lab=l}
N -20 240 -40 240 {lab=CK}
C {lab_pin.sym} -40 240 0 0 {name=l9 sig_type=std_logic lab=CK}
N 20 240 40 240 {lab=VDD}
C {lab_pin.sym} 40 240 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {input TG: pfet = nfet} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 240 0 0 {name=MTN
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
N 440 210 440 190 {lab=l}
C {lab_pin.sym} 440 190 1 0 {name=l11 sig_type=std_logic lab=l}
N 440 270 440 290 {lab=D}
C {lab_pin.sym} 440 290 3 0 {name=l12 sig_type=std_logic lab=D}
N 400 240 380 240 {lab=CKB}
C {lab_pin.sym} 380 240 0 0 {name=l13 sig_type=std_logic lab=CKB}
N 440 240 460 240 {lab=VSS}
C {lab_pin.sym} 460 240 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {input TG: unit nfet} 480 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 0 {name=MOP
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
N 860 210 860 190 {lab=VDD}
C {lab_pin.sym} 860 190 1 0 {name=l15 sig_type=std_logic lab=VDD}
N 860 270 860 290 {lab=QB}
C {lab_pin.sym} 860 290 3 0 {name=l16 sig_type=std_logic lab=QB}
N 820 240 800 240 {lab=l}
C {lab_pin.sym} 800 240 0 0 {name=l17 sig_type=std_logic lab=l}
N 860 240 880 240 {lab=VDD}
C {lab_pin.sym} 880 240 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {output inverter: unit, one NAND2 input and 2 fF} 900 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 240 0 0 {name=MON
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
N 1280 210 1280 190 {lab=QB}
C {lab_pin.sym} 1280 190 1 0 {name=l19 sig_type=std_logic lab=QB}
N 1280 270 1280 290 {lab=VSS}
C {lab_pin.sym} 1280 290 3 0 {name=l20 sig_type=std_logic lab=VSS}
N 1240 240 1220 240 {lab=l}
C {lab_pin.sym} 1220 240 0 0 {name=l21 sig_type=std_logic lab=l}
N 1280 240 1300 240 {lab=VSS}
C {lab_pin.sym} 1300 240 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {unit nfet} 1320 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MKP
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
model=pfet_01v8
spiceprefix=X}
N 20 370 20 350 {lab=VDD}
C {lab_pin.sym} 20 350 1 0 {name=l23 sig_type=std_logic lab=VDD}
N 20 430 20 450 {lab=k1}
C {lab_pin.sym} 20 450 3 0 {name=l24 sig_type=std_logic lab=k1}
N -20 400 -40 400 {lab=QB}
C {lab_pin.sym} -40 400 0 0 {name=l25 sig_type=std_logic lab=QB}
N 20 400 40 400 {lab=VDD}
C {lab_pin.sym} 40 400 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {keeper: minimum} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MKPC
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
model=pfet_01v8
spiceprefix=X}
N 440 370 440 350 {lab=k1}
C {lab_pin.sym} 440 350 1 0 {name=l27 sig_type=std_logic lab=k1}
N 440 430 440 450 {lab=l}
C {lab_pin.sym} 440 450 3 0 {name=l28 sig_type=std_logic lab=l}
N 400 400 380 400 {lab=CKB}
C {lab_pin.sym} 380 400 0 0 {name=l29 sig_type=std_logic lab=CKB}
N 440 400 460 400 {lab=VDD}
C {lab_pin.sym} 460 400 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {keeper, on while CK is high: minimum} 480 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=MKNC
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
N 860 370 860 350 {lab=l}
C {lab_pin.sym} 860 350 1 0 {name=l31 sig_type=std_logic lab=l}
N 860 430 860 450 {lab=k2}
C {lab_pin.sym} 860 450 3 0 {name=l32 sig_type=std_logic lab=k2}
N 820 400 800 400 {lab=CK}
C {lab_pin.sym} 800 400 0 0 {name=l33 sig_type=std_logic lab=CK}
N 860 400 880 400 {lab=VSS}
C {lab_pin.sym} 880 400 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {keeper: minimum} 900 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=MKN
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
N 1280 370 1280 350 {lab=k2}
C {lab_pin.sym} 1280 350 1 0 {name=l35 sig_type=std_logic lab=k2}
N 1280 430 1280 450 {lab=VSS}
C {lab_pin.sym} 1280 450 3 0 {name=l36 sig_type=std_logic lab=VSS}
N 1240 400 1220 400 {lab=QB}
C {lab_pin.sym} 1220 400 0 0 {name=l37 sig_type=std_logic lab=QB}
N 1280 400 1300 400 {lab=VSS}
C {lab_pin.sym} 1300 400 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {keeper: minimum} 1320 370 0 0 0.2 0.2 {}
