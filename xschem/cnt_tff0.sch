v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cnt_tff0: TSPC toggle stage for bit 0, static reset} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p_CK lab=CK}
N -400 -200 -370 -200 {lab=CK}
C {lab_pin.sym} -370 -200 0 1 {name=l1 sig_type=std_logic lab=CK}
C {ipin.sym} -400 -160 0 0 {name=p_RB lab=RB}
N -400 -160 -370 -160 {lab=RB}
C {lab_pin.sym} -370 -160 0 1 {name=l2 sig_type=std_logic lab=RB}
C {opin.sym} -400 -120 0 0 {name=p_S lab=S}
N -400 -120 -370 -120 {lab=S}
C {lab_pin.sym} -370 -120 0 1 {name=l3 sig_type=std_logic lab=S}
C {iopin.sym} -400 -80 0 0 {name=p_VDD lab=VDD}
N -400 -80 -370 -80 {lab=VDD}
C {lab_pin.sym} -370 -80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p_VSS lab=VSS}
N -400 -40 -370 -40 {lab=VSS}
C {lab_pin.sym} -370 -40 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {As cnt_tff, but RB (low) holds S high whatever CK does, because CKV runs through the reset.} -400 40 0 0 0.25 0.25 {}
T {Release RB with CK low, or the release counts as an edge.} -400 70 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 20 250 1 0 {name=l6 sig_type=std_logic lab=VDD}
N 20 330 20 350 {lab=n1}
C {lab_pin.sym} 20 350 3 0 {name=l7 sig_type=std_logic lab=n1}
N -20 300 -40 300 {lab=S}
C {lab_pin.sym} -40 300 0 0 {name=l8 sig_type=std_logic lab=S}
N 20 300 40 300 {lab=VDD}
C {lab_pin.sym} 40 300 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {data beside the rail: a settles in half a period} 60 270 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 440 250 1 0 {name=l10 sig_type=std_logic lab=n1}
N 440 330 440 350 {lab=a}
C {lab_pin.sym} 440 350 3 0 {name=l11 sig_type=std_logic lab=a}
N 400 300 380 300 {lab=CK}
C {lab_pin.sym} 380 300 0 0 {name=l12 sig_type=std_logic lab=CK}
N 440 300 460 300 {lab=VDD}
C {lab_pin.sym} 460 300 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {clock pfet at a: cuts n1 off a while CK is high, so no charge sharing} 480 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MN1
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
N 860 270 860 250 {lab=a}
C {lab_pin.sym} 860 250 1 0 {name=l14 sig_type=std_logic lab=a}
N 860 330 860 350 {lab=VSS}
C {lab_pin.sym} 860 350 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 820 300 800 300 {lab=S}
C {lab_pin.sym} 800 300 0 0 {name=l16 sig_type=std_logic lab=S}
N 860 300 880 300 {lab=VSS}
C {lab_pin.sym} 880 300 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {min: a falls with CK low, half a period} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MP3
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
N 20 490 20 470 {lab=VDD}
C {lab_pin.sym} 20 470 1 0 {name=l18 sig_type=std_logic lab=VDD}
N 20 550 20 570 {lab=b}
C {lab_pin.sym} 20 570 3 0 {name=l19 sig_type=std_logic lab=b}
N -20 520 -40 520 {lab=CK}
C {lab_pin.sym} -40 520 0 0 {name=l20 sig_type=std_logic lab=CK}
N 20 520 40 520 {lab=VDD}
C {lab_pin.sym} 40 520 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {min: b precharges over half a period} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MN2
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
N 440 490 440 470 {lab=b}
C {lab_pin.sym} 440 470 1 0 {name=l22 sig_type=std_logic lab=b}
N 440 550 440 570 {lab=n2}
C {lab_pin.sym} 440 570 3 0 {name=l23 sig_type=std_logic lab=n2}
N 400 520 380 520 {lab=a}
C {lab_pin.sym} 380 520 0 0 {name=l24 sig_type=std_logic lab=a}
N 440 520 460 520 {lab=VSS}
C {lab_pin.sym} 460 520 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {ripple path: b falls on the CK rise} 480 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MN3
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
N 860 490 860 470 {lab=n2}
C {lab_pin.sym} 860 470 1 0 {name=l26 sig_type=std_logic lab=n2}
N 860 550 860 570 {lab=VSS}
C {lab_pin.sym} 860 570 3 0 {name=l27 sig_type=std_logic lab=VSS}
N 820 520 800 520 {lab=CK}
C {lab_pin.sym} 800 520 0 0 {name=l28 sig_type=std_logic lab=CK}
N 860 520 880 520 {lab=VSS}
C {lab_pin.sym} 880 520 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {ripple path, as MN2} 900 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 740 0 0 {name=MP4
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
N 20 710 20 690 {lab=VDD}
C {lab_pin.sym} 20 690 1 0 {name=l30 sig_type=std_logic lab=VDD}
N 20 770 20 790 {lab=S}
C {lab_pin.sym} 20 790 3 0 {name=l31 sig_type=std_logic lab=S}
N -20 740 -40 740 {lab=b}
C {lab_pin.sym} -40 740 0 0 {name=l32 sig_type=std_logic lab=b}
N 20 740 40 740 {lab=VDD}
C {lab_pin.sym} 40 740 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {ripple path: S rise clocks the next bit (about 5 um of gate)} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 740 0 0 {name=MN4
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
model=nfet_01v8
spiceprefix=X}
N 440 710 440 690 {lab=S}
C {lab_pin.sym} 440 690 1 0 {name=l34 sig_type=std_logic lab=S}
N 440 770 440 790 {lab=n3}
C {lab_pin.sym} 440 790 3 0 {name=l35 sig_type=std_logic lab=n3}
N 400 740 380 740 {lab=CK}
C {lab_pin.sym} 380 740 0 0 {name=l36 sig_type=std_logic lab=CK}
N 440 740 460 740 {lab=VSS}
C {lab_pin.sym} 460 740 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {three in series: wider than a unit} 480 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 740 0 0 {name=MN5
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
model=nfet_01v8
spiceprefix=X}
N 860 710 860 690 {lab=n3}
C {lab_pin.sym} 860 690 1 0 {name=l38 sig_type=std_logic lab=n3}
N 860 770 860 790 {lab=n4}
C {lab_pin.sym} 860 790 3 0 {name=l39 sig_type=std_logic lab=n4}
N 820 740 800 740 {lab=b}
C {lab_pin.sym} 800 740 0 0 {name=l40 sig_type=std_logic lab=b}
N 860 740 880 740 {lab=VSS}
C {lab_pin.sym} 880 740 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {three in series: as MN4} 900 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MR1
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
model=nfet_01v8
spiceprefix=X}
N 20 930 20 910 {lab=n4}
C {lab_pin.sym} 20 910 1 0 {name=l42 sig_type=std_logic lab=n4}
N 20 990 20 1010 {lab=VSS}
C {lab_pin.sym} 20 1010 3 0 {name=l43 sig_type=std_logic lab=VSS}
N -20 960 -40 960 {lab=RB}
C {lab_pin.sym} -40 960 0 0 {name=l44 sig_type=std_logic lab=RB}
N 20 960 40 960 {lab=VSS}
C {lab_pin.sym} 40 960 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {reset cuts the S pull-down: as MN5} 60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 960 0 0 {name=MR2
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
N 440 930 440 910 {lab=VDD}
C {lab_pin.sym} 440 910 1 0 {name=l46 sig_type=std_logic lab=VDD}
N 440 990 440 1010 {lab=S}
C {lab_pin.sym} 440 1010 3 0 {name=l47 sig_type=std_logic lab=S}
N 400 960 380 960 {lab=RB}
C {lab_pin.sym} 380 960 0 0 {name=l48 sig_type=std_logic lab=RB}
N 440 960 460 960 {lab=VDD}
C {lab_pin.sym} 460 960 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {reset pull-up on S, no fight: min} 480 930 0 0 0.2 0.2 {}
