v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cnt_cap: C2MOS capture flop, Q = not D} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p_D lab=D}
N -400 -200 -370 -200 {lab=D}
C {lab_pin.sym} -370 -200 0 1 {name=l1 sig_type=std_logic lab=D}
C {ipin.sym} -400 -160 0 0 {name=p_CK lab=CK}
N -400 -160 -370 -160 {lab=CK}
C {lab_pin.sym} -370 -160 0 1 {name=l2 sig_type=std_logic lab=CK}
C {ipin.sym} -400 -120 0 0 {name=p_CKB lab=CKB}
N -400 -120 -370 -120 {lab=CKB}
C {lab_pin.sym} -370 -120 0 1 {name=l3 sig_type=std_logic lab=CKB}
C {opin.sym} -400 -80 0 0 {name=p_Q lab=Q}
N -400 -80 -370 -80 {lab=Q}
C {lab_pin.sym} -370 -80 0 1 {name=l4 sig_type=std_logic lab=Q}
C {iopin.sym} -400 -40 0 0 {name=p_VDD lab=VDD}
N -400 -40 -370 -40 {lab=VDD}
C {lab_pin.sym} -370 -40 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p_VSS lab=VSS}
N -400 0 -370 0 {lab=VSS}
C {lab_pin.sym} -370 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {m = not D while CK is low, x = not m while CK is high, and Q = not x.} -400 80 0 0 0.25 0.25 {}
T {CKB is CK inverted, one fast gate delay early. The overlap opens only pull-ups or only pull-downs, so data cannot race through.} -400 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1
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
N 20 270 20 250 {lab=VDD}
C {lab_pin.sym} 20 250 1 0 {name=l7 sig_type=std_logic lab=VDD}
N 20 330 20 350 {lab=n1}
C {lab_pin.sym} 20 350 3 0 {name=l8 sig_type=std_logic lab=n1}
N -20 300 -40 300 {lab=D}
C {lab_pin.sym} -40 300 0 0 {name=l9 sig_type=std_logic lab=D}
N 20 300 40 300 {lab=VDD}
C {lab_pin.sym} 40 300 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {2x Wn for two in series, data beside the rail} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=MP2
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
N 440 270 440 250 {lab=n1}
C {lab_pin.sym} 440 250 1 0 {name=l11 sig_type=std_logic lab=n1}
N 440 330 440 350 {lab=m}
C {lab_pin.sym} 440 350 3 0 {name=l12 sig_type=std_logic lab=m}
N 400 300 380 300 {lab=CK}
C {lab_pin.sym} 380 300 0 0 {name=l13 sig_type=std_logic lab=CK}
N 440 300 460 300 {lab=VDD}
C {lab_pin.sym} 460 300 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {master transparent while CK low} 480 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MN2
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
N 860 270 860 250 {lab=m}
C {lab_pin.sym} 860 250 1 0 {name=l15 sig_type=std_logic lab=m}
N 860 330 860 350 {lab=n2}
C {lab_pin.sym} 860 350 3 0 {name=l16 sig_type=std_logic lab=n2}
N 820 300 800 300 {lab=CKB}
C {lab_pin.sym} 800 300 0 0 {name=l17 sig_type=std_logic lab=CKB}
N 860 300 880 300 {lab=VSS}
C {lab_pin.sym} 880 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {min: 100 MHz capture} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN1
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
N 20 490 20 470 {lab=n2}
C {lab_pin.sym} 20 470 1 0 {name=l19 sig_type=std_logic lab=n2}
N 20 550 20 570 {lab=VSS}
C {lab_pin.sym} 20 570 3 0 {name=l20 sig_type=std_logic lab=VSS}
N -20 520 -40 520 {lab=D}
C {lab_pin.sym} -40 520 0 0 {name=l21 sig_type=std_logic lab=D}
N 20 520 40 520 {lab=VSS}
C {lab_pin.sym} 40 520 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {min: D is a counter bit, keep its load light} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=MP3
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
N 440 490 440 470 {lab=VDD}
C {lab_pin.sym} 440 470 1 0 {name=l23 sig_type=std_logic lab=VDD}
N 440 550 440 570 {lab=n3}
C {lab_pin.sym} 440 570 3 0 {name=l24 sig_type=std_logic lab=n3}
N 400 520 380 520 {lab=m}
C {lab_pin.sym} 380 520 0 0 {name=l25 sig_type=std_logic lab=m}
N 440 520 460 520 {lab=VDD}
C {lab_pin.sym} 460 520 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {slave: 2x Wn for two in series} 480 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=MP4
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
N 860 490 860 470 {lab=n3}
C {lab_pin.sym} 860 470 1 0 {name=l27 sig_type=std_logic lab=n3}
N 860 550 860 570 {lab=x}
C {lab_pin.sym} 860 570 3 0 {name=l28 sig_type=std_logic lab=x}
N 820 520 800 520 {lab=CKB}
C {lab_pin.sym} 800 520 0 0 {name=l29 sig_type=std_logic lab=CKB}
N 860 520 880 520 {lab=VDD}
C {lab_pin.sym} 880 520 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {slave transparent while CK high} 900 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=MN4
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
N 20 710 20 690 {lab=x}
C {lab_pin.sym} 20 690 1 0 {name=l31 sig_type=std_logic lab=x}
N 20 770 20 790 {lab=n4}
C {lab_pin.sym} 20 790 3 0 {name=l32 sig_type=std_logic lab=n4}
N -20 740 -40 740 {lab=CK}
C {lab_pin.sym} -40 740 0 0 {name=l33 sig_type=std_logic lab=CK}
N 20 740 40 740 {lab=VSS}
C {lab_pin.sym} 40 740 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {min: 100 MHz capture} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 740 0 0 {name=MN3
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
N 440 710 440 690 {lab=n4}
C {lab_pin.sym} 440 690 1 0 {name=l35 sig_type=std_logic lab=n4}
N 440 770 440 790 {lab=VSS}
C {lab_pin.sym} 440 790 3 0 {name=l36 sig_type=std_logic lab=VSS}
N 400 740 380 740 {lab=m}
C {lab_pin.sym} 380 740 0 0 {name=l37 sig_type=std_logic lab=m}
N 440 740 460 740 {lab=VSS}
C {lab_pin.sym} 460 740 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {min: 100 MHz capture} 480 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 740 0 0 {name=MP5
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
N 860 710 860 690 {lab=VDD}
C {lab_pin.sym} 860 690 1 0 {name=l39 sig_type=std_logic lab=VDD}
N 860 770 860 790 {lab=Q}
C {lab_pin.sym} 860 790 3 0 {name=l40 sig_type=std_logic lab=Q}
N 820 740 800 740 {lab=x}
C {lab_pin.sym} 800 740 0 0 {name=l41 sig_type=std_logic lab=x}
N 860 740 880 740 {lab=VDD}
C {lab_pin.sym} 880 740 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {output inverter: RV is driven, x is dynamic while CK low} 900 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN5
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
N 20 930 20 910 {lab=Q}
C {lab_pin.sym} 20 910 1 0 {name=l43 sig_type=std_logic lab=Q}
N 20 990 20 1010 {lab=VSS}
C {lab_pin.sym} 20 1010 3 0 {name=l44 sig_type=std_logic lab=VSS}
N -20 960 -40 960 {lab=x}
C {lab_pin.sym} -40 960 0 0 {name=l45 sig_type=std_logic lab=x}
N 20 960 40 960 {lab=VSS}
C {lab_pin.sym} 40 960 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {min: RV goes to the logic only} 60 930 0 0 0.2 0.2 {}
