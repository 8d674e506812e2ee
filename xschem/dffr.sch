v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dffr: static master-slave D flip-flop, rising edge, async active-high reset (Q=0), Q and QB} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p_D lab=D}
N -400 -200 -370 -200 {lab=D}
C {lab_pin.sym} -370 -200 0 1 {name=l1 sig_type=std_logic lab=D}
C {ipin.sym} -400 -160 0 0 {name=p_CK lab=CK}
N -400 -160 -370 -160 {lab=CK}
C {lab_pin.sym} -370 -160 0 1 {name=l2 sig_type=std_logic lab=CK}
C {ipin.sym} -400 -120 0 0 {name=p_R lab=R}
N -400 -120 -370 -120 {lab=R}
C {lab_pin.sym} -370 -120 0 1 {name=l3 sig_type=std_logic lab=R}
C {opin.sym} -400 -80 0 0 {name=p_Q lab=Q}
N -400 -80 -370 -80 {lab=Q}
C {lab_pin.sym} -370 -80 0 1 {name=l4 sig_type=std_logic lab=Q}
C {opin.sym} -400 -40 0 0 {name=p_QB lab=QB}
N -400 -40 -370 -40 {lab=QB}
C {lab_pin.sym} -370 -40 0 1 {name=l5 sig_type=std_logic lab=QB}
C {iopin.sym} -400 0 0 0 {name=p_VDD lab=VDD}
N -400 0 -370 0 {lab=VDD}
C {lab_pin.sym} -370 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p_VSS lab=VSS}
N -400 40 -370 40 {lab=VSS}
C {lab_pin.sym} -370 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {master transparent while CK low; slave while CK high. Q is the slave NOR node itself (no extra stage),} -400 80 0 0 0.25 0.25 {}
T {QB a separate inverter; feedback loops are minimum devices behind clocked TGs (no ratioed fight).} -400 110 0 0 0.25 0.25 {}
T {local clock: ckb = not CK, cki = CK, each drives four TG gates} 0 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MCBP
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
C {lab_pin.sym} 20 250 1 0 {name=l8 sig_type=std_logic lab=VDD}
N 20 330 20 350 {lab=ckb}
C {lab_pin.sym} 20 350 3 0 {name=l9 sig_type=std_logic lab=ckb}
N -20 300 -40 300 {lab=CK}
C {lab_pin.sym} -40 300 0 0 {name=l10 sig_type=std_logic lab=CK}
N 20 300 40 300 {lab=VDD}
C {lab_pin.sym} 40 300 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {2x Wn: balanced edge for ckb} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MCBN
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
N 20 430 20 410 {lab=ckb}
C {lab_pin.sym} 20 410 1 0 {name=l12 sig_type=std_logic lab=ckb}
N 20 490 20 510 {lab=VSS}
C {lab_pin.sym} 20 510 3 0 {name=l13 sig_type=std_logic lab=VSS}
N -20 460 -40 460 {lab=CK}
C {lab_pin.sym} -40 460 0 0 {name=l14 sig_type=std_logic lab=CK}
N 20 460 40 460 {lab=VSS}
C {lab_pin.sym} 40 460 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {unit nfet: 4 TG gates + 1 inv} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=MCIP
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
N 440 270 440 250 {lab=VDD}
C {lab_pin.sym} 440 250 1 0 {name=l16 sig_type=std_logic lab=VDD}
N 440 330 440 350 {lab=cki}
C {lab_pin.sym} 440 350 3 0 {name=l17 sig_type=std_logic lab=cki}
N 400 300 380 300 {lab=ckb}
C {lab_pin.sym} 380 300 0 0 {name=l18 sig_type=std_logic lab=ckb}
N 440 300 460 300 {lab=VDD}
C {lab_pin.sym} 460 300 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {2x Wn: ckb/cki cross near VDD/2} 480 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 460 0 0 {name=MCIN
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
N 440 430 440 410 {lab=cki}
C {lab_pin.sym} 440 410 1 0 {name=l20 sig_type=std_logic lab=cki}
N 440 490 440 510 {lab=VSS}
C {lab_pin.sym} 440 510 3 0 {name=l21 sig_type=std_logic lab=VSS}
N 400 460 380 460 {lab=ckb}
C {lab_pin.sym} 380 460 0 0 {name=l22 sig_type=std_logic lab=ckb}
N 440 460 460 460 {lab=VSS}
C {lab_pin.sym} 460 460 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {unit nfet: 4 TG gates} 480 430 0 0 0.2 0.2 {}
T {master: D -> m_a (CK low), m_b = NOR(m_a, R) = not D} 840 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MTIP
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
N 860 270 860 250 {lab=D}
C {lab_pin.sym} 860 250 1 0 {name=l24 sig_type=std_logic lab=D}
N 860 330 860 350 {lab=m_a}
C {lab_pin.sym} 860 350 3 0 {name=l25 sig_type=std_logic lab=m_a}
N 820 300 800 300 {lab=cki}
C {lab_pin.sym} 800 300 0 0 {name=l26 sig_type=std_logic lab=cki}
N 860 300 880 300 {lab=VDD}
C {lab_pin.sym} 880 300 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {pfet = nfet: TG passes the high level} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 460 0 0 {name=MTIN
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
N 860 430 860 410 {lab=m_a}
C {lab_pin.sym} 860 410 1 0 {name=l28 sig_type=std_logic lab=m_a}
N 860 490 860 510 {lab=D}
C {lab_pin.sym} 860 510 3 0 {name=l29 sig_type=std_logic lab=D}
N 820 460 800 460 {lab=ckb}
C {lab_pin.sym} 800 460 0 0 {name=l30 sig_type=std_logic lab=ckb}
N 860 460 880 460 {lab=VSS}
C {lab_pin.sym} 880 460 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {input TG: unit nfet} 900 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 300 0 0 {name=MNMPA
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
N 1280 270 1280 250 {lab=VDD}
C {lab_pin.sym} 1280 250 1 0 {name=l32 sig_type=std_logic lab=VDD}
N 1280 330 1280 350 {lab=mnm_s}
C {lab_pin.sym} 1280 350 3 0 {name=l33 sig_type=std_logic lab=mnm_s}
N 1240 300 1220 300 {lab=m_a}
C {lab_pin.sym} 1220 300 0 0 {name=l34 sig_type=std_logic lab=m_a}
N 1280 300 1300 300 {lab=VDD}
C {lab_pin.sym} 1300 300 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {series pfets 2x Wn: m_b rise} 1320 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 460 0 0 {name=MNMPB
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
N 1280 430 1280 410 {lab=mnm_s}
C {lab_pin.sym} 1280 410 1 0 {name=l36 sig_type=std_logic lab=mnm_s}
N 1280 490 1280 510 {lab=m_b}
C {lab_pin.sym} 1280 510 3 0 {name=l37 sig_type=std_logic lab=m_b}
N 1240 460 1220 460 {lab=R}
C {lab_pin.sym} 1220 460 0 0 {name=l38 sig_type=std_logic lab=R}
N 1280 460 1300 460 {lab=VDD}
C {lab_pin.sym} 1300 460 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {series pfet: same width} 1320 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 620 0 0 {name=MNMNA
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
N 1280 590 1280 570 {lab=m_b}
C {lab_pin.sym} 1280 570 1 0 {name=l40 sig_type=std_logic lab=m_b}
N 1280 650 1280 670 {lab=VSS}
C {lab_pin.sym} 1280 670 3 0 {name=l41 sig_type=std_logic lab=VSS}
N 1240 620 1220 620 {lab=m_a}
C {lab_pin.sym} 1220 620 0 0 {name=l42 sig_type=std_logic lab=m_a}
N 1280 620 1300 620 {lab=VSS}
C {lab_pin.sym} 1300 620 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {unit nfet} 1320 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 620 0 0 {name=MNMNB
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
N 1700 590 1700 570 {lab=m_b}
C {lab_pin.sym} 1700 570 1 0 {name=l44 sig_type=std_logic lab=m_b}
N 1700 650 1700 670 {lab=VSS}
C {lab_pin.sym} 1700 670 3 0 {name=l45 sig_type=std_logic lab=VSS}
N 1660 620 1640 620 {lab=R}
C {lab_pin.sym} 1640 620 0 0 {name=l46 sig_type=std_logic lab=R}
N 1700 620 1720 620 {lab=VSS}
C {lab_pin.sym} 1720 620 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {parallel nfet: same width} 1740 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MFMP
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
N 2120 270 2120 250 {lab=VDD}
C {lab_pin.sym} 2120 250 1 0 {name=l48 sig_type=std_logic lab=VDD}
N 2120 330 2120 350 {lab=m_f}
C {lab_pin.sym} 2120 350 3 0 {name=l49 sig_type=std_logic lab=m_f}
N 2080 300 2060 300 {lab=m_b}
C {lab_pin.sym} 2060 300 0 0 {name=l50 sig_type=std_logic lab=m_b}
N 2120 300 2140 300 {lab=VDD}
C {lab_pin.sym} 2140 300 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {keeper: minimum} 2160 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 460 0 0 {name=MFMN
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
N 2120 430 2120 410 {lab=m_f}
C {lab_pin.sym} 2120 410 1 0 {name=l52 sig_type=std_logic lab=m_f}
N 2120 490 2120 510 {lab=VSS}
C {lab_pin.sym} 2120 510 3 0 {name=l53 sig_type=std_logic lab=VSS}
N 2080 460 2060 460 {lab=m_b}
C {lab_pin.sym} 2060 460 0 0 {name=l54 sig_type=std_logic lab=m_b}
N 2120 460 2140 460 {lab=VSS}
C {lab_pin.sym} 2140 460 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {keeper: minimum, loads m_b lightly} 2160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 300 0 0 {name=MTFMP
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
N 2540 270 2540 250 {lab=m_f}
C {lab_pin.sym} 2540 250 1 0 {name=l56 sig_type=std_logic lab=m_f}
N 2540 330 2540 350 {lab=m_a}
C {lab_pin.sym} 2540 350 3 0 {name=l57 sig_type=std_logic lab=m_a}
N 2500 300 2480 300 {lab=ckb}
C {lab_pin.sym} 2480 300 0 0 {name=l58 sig_type=std_logic lab=ckb}
N 2540 300 2560 300 {lab=VDD}
C {lab_pin.sym} 2560 300 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {minimum} 2580 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 460 0 0 {name=MTFMN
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
N 2540 430 2540 410 {lab=m_a}
C {lab_pin.sym} 2540 410 1 0 {name=l60 sig_type=std_logic lab=m_a}
N 2540 490 2540 510 {lab=m_f}
C {lab_pin.sym} 2540 510 3 0 {name=l61 sig_type=std_logic lab=m_f}
N 2500 460 2480 460 {lab=cki}
C {lab_pin.sym} 2480 460 0 0 {name=l62 sig_type=std_logic lab=cki}
N 2540 460 2560 460 {lab=VSS}
C {lab_pin.sym} 2560 460 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {keeper TG (CK high): minimum} 2580 430 0 0 0.2 0.2 {}
T {slave: m_b -> s_a (CK high), Q = NOR(s_a, R) = D; R forces m_b = Q = 0 at either clock level} 0 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MTSP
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
N 20 1070 20 1050 {lab=m_b}
C {lab_pin.sym} 20 1050 1 0 {name=l64 sig_type=std_logic lab=m_b}
N 20 1130 20 1150 {lab=s_a}
C {lab_pin.sym} 20 1150 3 0 {name=l65 sig_type=std_logic lab=s_a}
N -20 1100 -40 1100 {lab=ckb}
C {lab_pin.sym} -40 1100 0 0 {name=l66 sig_type=std_logic lab=ckb}
N 20 1100 40 1100 {lab=VDD}
C {lab_pin.sym} 40 1100 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {pfet = nfet} 60 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=MTSN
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
N 20 1230 20 1210 {lab=s_a}
C {lab_pin.sym} 20 1210 1 0 {name=l68 sig_type=std_logic lab=s_a}
N 20 1290 20 1310 {lab=m_b}
C {lab_pin.sym} 20 1310 3 0 {name=l69 sig_type=std_logic lab=m_b}
N -20 1260 -40 1260 {lab=cki}
C {lab_pin.sym} -40 1260 0 0 {name=l70 sig_type=std_logic lab=cki}
N 20 1260 40 1260 {lab=VSS}
C {lab_pin.sym} 40 1260 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {slave TG: unit nfet} 60 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=MNSPA
W=3.0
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
N 440 1070 440 1050 {lab=VDD}
C {lab_pin.sym} 440 1050 1 0 {name=l72 sig_type=std_logic lab=VDD}
N 440 1130 440 1150 {lab=mns_s}
C {lab_pin.sym} 440 1150 3 0 {name=l73 sig_type=std_logic lab=mns_s}
N 400 1100 380 1100 {lab=s_a}
C {lab_pin.sym} 380 1100 0 0 {name=l74 sig_type=std_logic lab=s_a}
N 440 1100 460 1100 {lab=VDD}
C {lab_pin.sym} 460 1100 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {series pfets 3x Wn: Q rise near its fall} 480 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1260 0 0 {name=MNSPB
W=3.0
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
N 440 1230 440 1210 {lab=mns_s}
C {lab_pin.sym} 440 1210 1 0 {name=l76 sig_type=std_logic lab=mns_s}
N 440 1290 440 1310 {lab=Q}
C {lab_pin.sym} 440 1310 3 0 {name=l77 sig_type=std_logic lab=Q}
N 400 1260 380 1260 {lab=R}
C {lab_pin.sym} 380 1260 0 0 {name=l78 sig_type=std_logic lab=R}
N 440 1260 460 1260 {lab=VDD}
C {lab_pin.sym} 460 1260 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {series pfet: same width} 480 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1420 0 0 {name=MNSNA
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
N 440 1390 440 1370 {lab=Q}
C {lab_pin.sym} 440 1370 1 0 {name=l80 sig_type=std_logic lab=Q}
N 440 1450 440 1470 {lab=VSS}
C {lab_pin.sym} 440 1470 3 0 {name=l81 sig_type=std_logic lab=VSS}
N 400 1420 380 1420 {lab=s_a}
C {lab_pin.sym} 380 1420 0 0 {name=l82 sig_type=std_logic lab=s_a}
N 440 1420 460 1420 {lab=VSS}
C {lab_pin.sym} 460 1420 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {1.5x unit nfet: Q drives the cell's load (counter fan-out 5)} 480 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1420 0 0 {name=MNSNB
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
N 860 1390 860 1370 {lab=Q}
C {lab_pin.sym} 860 1370 1 0 {name=l84 sig_type=std_logic lab=Q}
N 860 1450 860 1470 {lab=VSS}
C {lab_pin.sym} 860 1470 3 0 {name=l85 sig_type=std_logic lab=VSS}
N 820 1420 800 1420 {lab=R}
C {lab_pin.sym} 800 1420 0 0 {name=l86 sig_type=std_logic lab=R}
N 860 1420 880 1420 {lab=VSS}
C {lab_pin.sym} 880 1420 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {parallel nfet: same width} 900 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100 0 0 {name=MFSP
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
N 1280 1070 1280 1050 {lab=VDD}
C {lab_pin.sym} 1280 1050 1 0 {name=l88 sig_type=std_logic lab=VDD}
N 1280 1130 1280 1150 {lab=s_f}
C {lab_pin.sym} 1280 1150 3 0 {name=l89 sig_type=std_logic lab=s_f}
N 1240 1100 1220 1100 {lab=Q}
C {lab_pin.sym} 1220 1100 0 0 {name=l90 sig_type=std_logic lab=Q}
N 1280 1100 1300 1100 {lab=VDD}
C {lab_pin.sym} 1300 1100 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {keeper: minimum} 1320 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1260 0 0 {name=MFSN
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
N 1280 1230 1280 1210 {lab=s_f}
C {lab_pin.sym} 1280 1210 1 0 {name=l92 sig_type=std_logic lab=s_f}
N 1280 1290 1280 1310 {lab=VSS}
C {lab_pin.sym} 1280 1310 3 0 {name=l93 sig_type=std_logic lab=VSS}
N 1240 1260 1220 1260 {lab=Q}
C {lab_pin.sym} 1220 1260 0 0 {name=l94 sig_type=std_logic lab=Q}
N 1280 1260 1300 1260 {lab=VSS}
C {lab_pin.sym} 1300 1260 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {keeper: minimum} 1320 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1100 0 0 {name=MTFSP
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
N 1700 1070 1700 1050 {lab=s_f}
C {lab_pin.sym} 1700 1050 1 0 {name=l96 sig_type=std_logic lab=s_f}
N 1700 1130 1700 1150 {lab=s_a}
C {lab_pin.sym} 1700 1150 3 0 {name=l97 sig_type=std_logic lab=s_a}
N 1660 1100 1640 1100 {lab=cki}
C {lab_pin.sym} 1640 1100 0 0 {name=l98 sig_type=std_logic lab=cki}
N 1700 1100 1720 1100 {lab=VDD}
C {lab_pin.sym} 1720 1100 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {minimum} 1740 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1260 0 0 {name=MTFSN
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
N 1700 1230 1700 1210 {lab=s_a}
C {lab_pin.sym} 1700 1210 1 0 {name=l100 sig_type=std_logic lab=s_a}
N 1700 1290 1700 1310 {lab=s_f}
C {lab_pin.sym} 1700 1310 3 0 {name=l101 sig_type=std_logic lab=s_f}
N 1660 1260 1640 1260 {lab=ckb}
C {lab_pin.sym} 1640 1260 0 0 {name=l102 sig_type=std_logic lab=ckb}
N 1700 1260 1720 1260 {lab=VSS}
C {lab_pin.sym} 1720 1260 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {keeper TG (CK low): minimum} 1740 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=MQBP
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
N 2120 1070 2120 1050 {lab=VDD}
C {lab_pin.sym} 2120 1050 1 0 {name=l104 sig_type=std_logic lab=VDD}
N 2120 1130 2120 1150 {lab=QB}
C {lab_pin.sym} 2120 1150 3 0 {name=l105 sig_type=std_logic lab=QB}
N 2080 1100 2060 1100 {lab=Q}
C {lab_pin.sym} 2060 1100 0 0 {name=l106 sig_type=std_logic lab=Q}
N 2120 1100 2140 1100 {lab=VDD}
C {lab_pin.sym} 2140 1100 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {2x Wn: balanced} 2160 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1260 0 0 {name=MQBN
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
N 2120 1230 2120 1210 {lab=QB}
C {lab_pin.sym} 2120 1210 1 0 {name=l108 sig_type=std_logic lab=QB}
N 2120 1290 2120 1310 {lab=VSS}
C {lab_pin.sym} 2120 1310 3 0 {name=l109 sig_type=std_logic lab=VSS}
N 2080 1260 2060 1260 {lab=Q}
C {lab_pin.sym} 2060 1260 0 0 {name=l110 sig_type=std_logic lab=Q}
N 2120 1260 2140 1260 {lab=VSS}
C {lab_pin.sym} 2140 1260 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {QB driver: 1.5x unit (next-state logic and own D)} 2160 1230 0 0 0.2 0.2 {}
