v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xor2: static CMOS XOR, Y = not(A.B + not A . not B), complements made inside} -40 -260 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIAP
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
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 1 0 {name=l6 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=ab}
C {lab_pin.sym} 20 50 3 0 {name=l7 sig_type=std_logic lab=ab}
N -20 0 -40 0 {lab=A}
C {lab_pin.sym} -40 0 0 0 {name=l8 sig_type=std_logic lab=A}
N 20 0 40 0 {lab=VDD}
C {lab_pin.sym} 40 0 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {2x Wn} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MIAN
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
N 20 130 20 110 {lab=ab}
C {lab_pin.sym} 20 110 1 0 {name=l10 sig_type=std_logic lab=ab}
N 20 190 20 210 {lab=VSS}
C {lab_pin.sym} 20 210 3 0 {name=l11 sig_type=std_logic lab=VSS}
N -20 160 -40 160 {lab=A}
C {lab_pin.sym} -40 160 0 0 {name=l12 sig_type=std_logic lab=A}
N 20 160 40 160 {lab=VSS}
C {lab_pin.sym} 40 160 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {minimum: drives two gates} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MIBP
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
N 440 -30 440 -50 {lab=VDD}
C {lab_pin.sym} 440 -50 1 0 {name=l14 sig_type=std_logic lab=VDD}
N 440 30 440 50 {lab=bb}
C {lab_pin.sym} 440 50 3 0 {name=l15 sig_type=std_logic lab=bb}
N 400 0 380 0 {lab=B}
C {lab_pin.sym} 380 0 0 0 {name=l16 sig_type=std_logic lab=B}
N 440 0 460 0 {lab=VDD}
C {lab_pin.sym} 460 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {2x Wn} 480 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MIBN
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
N 440 130 440 110 {lab=bb}
C {lab_pin.sym} 440 110 1 0 {name=l18 sig_type=std_logic lab=bb}
N 440 190 440 210 {lab=VSS}
C {lab_pin.sym} 440 210 3 0 {name=l19 sig_type=std_logic lab=VSS}
N 400 160 380 160 {lab=B}
C {lab_pin.sym} 380 160 0 0 {name=l20 sig_type=std_logic lab=B}
N 440 160 460 160 {lab=VSS}
C {lab_pin.sym} 460 160 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {minimum: drives two gates} 480 130 0 0 0.2 0.2 {}
T {AOI22: pull-down A.B || ab.bb, pull-up (A+B)(ab+bb)} 0 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MNA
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
N 20 530 20 510 {lab=Y}
C {lab_pin.sym} 20 510 1 0 {name=l22 sig_type=std_logic lab=Y}
N 20 590 20 610 {lab=xn1}
C {lab_pin.sym} 20 610 3 0 {name=l23 sig_type=std_logic lab=xn1}
N -20 560 -40 560 {lab=A}
C {lab_pin.sym} -40 560 0 0 {name=l24 sig_type=std_logic lab=A}
N 20 560 40 560 {lab=VSS}
C {lab_pin.sym} 40 560 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {series pair 1.0: fall near a unit inverter} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNB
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
N 20 690 20 670 {lab=xn1}
C {lab_pin.sym} 20 670 1 0 {name=l26 sig_type=std_logic lab=xn1}
N 20 750 20 770 {lab=VSS}
C {lab_pin.sym} 20 770 3 0 {name=l27 sig_type=std_logic lab=VSS}
N -20 720 -40 720 {lab=B}
C {lab_pin.sym} -40 720 0 0 {name=l28 sig_type=std_logic lab=B}
N 20 720 40 720 {lab=VSS}
C {lab_pin.sym} 40 720 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {same} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 560 0 0 {name=MNAB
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
N 440 530 440 510 {lab=Y}
C {lab_pin.sym} 440 510 1 0 {name=l30 sig_type=std_logic lab=Y}
N 440 590 440 610 {lab=xn2}
C {lab_pin.sym} 440 610 3 0 {name=l31 sig_type=std_logic lab=xn2}
N 400 560 380 560 {lab=ab}
C {lab_pin.sym} 380 560 0 0 {name=l32 sig_type=std_logic lab=ab}
N 440 560 460 560 {lab=VSS}
C {lab_pin.sym} 460 560 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {same, complement branch} 480 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 720 0 0 {name=MNBB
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
N 440 690 440 670 {lab=xn2}
C {lab_pin.sym} 440 670 1 0 {name=l34 sig_type=std_logic lab=xn2}
N 440 750 440 770 {lab=VSS}
C {lab_pin.sym} 440 770 3 0 {name=l35 sig_type=std_logic lab=VSS}
N 400 720 380 720 {lab=bb}
C {lab_pin.sym} 380 720 0 0 {name=l36 sig_type=std_logic lab=bb}
N 440 720 460 720 {lab=VSS}
C {lab_pin.sym} 460 720 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {same} 480 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 560 0 0 {name=MPA
W=2.0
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
N 860 530 860 510 {lab=VDD}
C {lab_pin.sym} 860 510 1 0 {name=l38 sig_type=std_logic lab=VDD}
N 860 590 860 610 {lab=xp}
C {lab_pin.sym} 860 610 3 0 {name=l39 sig_type=std_logic lab=xp}
N 820 560 800 560 {lab=A}
C {lab_pin.sym} 800 560 0 0 {name=l40 sig_type=std_logic lab=A}
N 860 560 880 560 {lab=VDD}
C {lab_pin.sym} 880 560 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {series pfet pair 2.0: rise near a unit inverter} 900 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 560 0 0 {name=MPB
W=2.0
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
N 1280 530 1280 510 {lab=VDD}
C {lab_pin.sym} 1280 510 1 0 {name=l42 sig_type=std_logic lab=VDD}
N 1280 590 1280 610 {lab=xp}
C {lab_pin.sym} 1280 610 3 0 {name=l43 sig_type=std_logic lab=xp}
N 1240 560 1220 560 {lab=B}
C {lab_pin.sym} 1220 560 0 0 {name=l44 sig_type=std_logic lab=B}
N 1280 560 1300 560 {lab=VDD}
C {lab_pin.sym} 1300 560 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {parallel with MPA} 1320 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 720 0 0 {name=MPAB
W=2.0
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
N 860 690 860 670 {lab=xp}
C {lab_pin.sym} 860 670 1 0 {name=l46 sig_type=std_logic lab=xp}
N 860 750 860 770 {lab=Y}
C {lab_pin.sym} 860 770 3 0 {name=l47 sig_type=std_logic lab=Y}
N 820 720 800 720 {lab=ab}
C {lab_pin.sym} 800 720 0 0 {name=l48 sig_type=std_logic lab=ab}
N 860 720 880 720 {lab=VDD}
C {lab_pin.sym} 880 720 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {same} 900 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 720 0 0 {name=MPBB
W=2.0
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
N 1280 690 1280 670 {lab=xp}
C {lab_pin.sym} 1280 670 1 0 {name=l50 sig_type=std_logic lab=xp}
N 1280 750 1280 770 {lab=Y}
C {lab_pin.sym} 1280 770 3 0 {name=l51 sig_type=std_logic lab=Y}
N 1240 720 1220 720 {lab=bb}
C {lab_pin.sym} 1220 720 0 0 {name=l52 sig_type=std_logic lab=bb}
N 1280 720 1300 720 {lab=VDD}
C {lab_pin.sym} 1300 720 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {parallel with MPAB} 1320 690 0 0 0.2 0.2 {}
