v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch: differential static D latch, transparent while EN high (ENB = not EN); Q = D, QB = not D} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p_D lab=D}
N -400 -200 -370 -200 {lab=D}
C {lab_pin.sym} -370 -200 0 1 {name=l1 sig_type=std_logic lab=D}
C {ipin.sym} -400 -160 0 0 {name=p_DB lab=DB}
N -400 -160 -370 -160 {lab=DB}
C {lab_pin.sym} -370 -160 0 1 {name=l2 sig_type=std_logic lab=DB}
C {ipin.sym} -400 -120 0 0 {name=p_EN lab=EN}
N -400 -120 -370 -120 {lab=EN}
C {lab_pin.sym} -370 -120 0 1 {name=l3 sig_type=std_logic lab=EN}
C {ipin.sym} -400 -80 0 0 {name=p_ENB lab=ENB}
N -400 -80 -370 -80 {lab=ENB}
C {lab_pin.sym} -370 -80 0 1 {name=l4 sig_type=std_logic lab=ENB}
C {opin.sym} -400 -40 0 0 {name=p_Q lab=Q}
N -400 -40 -370 -40 {lab=Q}
C {lab_pin.sym} -370 -40 0 1 {name=l5 sig_type=std_logic lab=Q}
C {opin.sym} -400 0 0 0 {name=p_QB lab=QB}
N -400 0 -370 0 {lab=QB}
C {lab_pin.sym} -370 0 0 1 {name=l6 sig_type=std_logic lab=QB}
C {iopin.sym} -400 40 0 0 {name=p_VDD lab=VDD}
N -400 40 -370 40 {lab=VDD}
C {lab_pin.sym} -370 40 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p_VSS lab=VSS}
N -400 80 -370 80 {lab=VSS}
C {lab_pin.sym} -370 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {fully symmetric between the two halves, so a divider of two of them keeps quadrature;} -400 120 0 0 0.25 0.25 {}
T {the keeper is a clocked cross-coupled pair, off while transparent, so the input TGs never fight it.} -400 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MTDP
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
N 20 270 20 250 {lab=D}
C {lab_pin.sym} 20 250 1 0 {name=l9 sig_type=std_logic lab=D}
N 20 330 20 350 {lab=x}
C {lab_pin.sym} 20 350 3 0 {name=l10 sig_type=std_logic lab=x}
N -20 300 -40 300 {lab=ENB}
C {lab_pin.sym} -40 300 0 0 {name=l11 sig_type=std_logic lab=ENB}
N 20 300 40 300 {lab=VDD}
C {lab_pin.sym} 40 300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {pfet = nfet} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MTDN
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
N 20 430 20 410 {lab=x}
C {lab_pin.sym} 20 410 1 0 {name=l13 sig_type=std_logic lab=x}
N 20 490 20 510 {lab=D}
C {lab_pin.sym} 20 510 3 0 {name=l14 sig_type=std_logic lab=D}
N -20 460 -40 460 {lab=EN}
C {lab_pin.sym} -40 460 0 0 {name=l15 sig_type=std_logic lab=EN}
N 20 460 40 460 {lab=VSS}
C {lab_pin.sym} 40 460 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {input TG: unit nfet} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=MTDBP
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
N 440 270 440 250 {lab=DB}
C {lab_pin.sym} 440 250 1 0 {name=l17 sig_type=std_logic lab=DB}
N 440 330 440 350 {lab=xb}
C {lab_pin.sym} 440 350 3 0 {name=l18 sig_type=std_logic lab=xb}
N 400 300 380 300 {lab=ENB}
C {lab_pin.sym} 380 300 0 0 {name=l19 sig_type=std_logic lab=ENB}
N 440 300 460 300 {lab=VDD}
C {lab_pin.sym} 460 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {pfet = nfet} 480 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 460 0 0 {name=MTDBN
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
N 440 430 440 410 {lab=xb}
C {lab_pin.sym} 440 410 1 0 {name=l21 sig_type=std_logic lab=xb}
N 440 490 440 510 {lab=DB}
C {lab_pin.sym} 440 510 3 0 {name=l22 sig_type=std_logic lab=DB}
N 400 460 380 460 {lab=EN}
C {lab_pin.sym} 380 460 0 0 {name=l23 sig_type=std_logic lab=EN}
N 440 460 460 460 {lab=VSS}
C {lab_pin.sym} 460 460 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {input TG: unit nfet} 480 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MOQP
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
N 860 270 860 250 {lab=VDD}
C {lab_pin.sym} 860 250 1 0 {name=l25 sig_type=std_logic lab=VDD}
N 860 330 860 350 {lab=Q}
C {lab_pin.sym} 860 350 3 0 {name=l26 sig_type=std_logic lab=Q}
N 820 300 800 300 {lab=xb}
C {lab_pin.sym} 800 300 0 0 {name=l27 sig_type=std_logic lab=xb}
N 860 300 880 300 {lab=VDD}
C {lab_pin.sym} 880 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {2x Wn: balanced} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 460 0 0 {name=MOQN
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
N 860 430 860 410 {lab=Q}
C {lab_pin.sym} 860 410 1 0 {name=l29 sig_type=std_logic lab=Q}
N 860 490 860 510 {lab=VSS}
C {lab_pin.sym} 860 510 3 0 {name=l30 sig_type=std_logic lab=VSS}
N 820 460 800 460 {lab=xb}
C {lab_pin.sym} 800 460 0 0 {name=l31 sig_type=std_logic lab=xb}
N 860 460 880 460 {lab=VSS}
C {lab_pin.sym} 880 460 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {output: unit drive} 900 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 300 0 0 {name=MOQBP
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
C {lab_pin.sym} 1280 250 1 0 {name=l33 sig_type=std_logic lab=VDD}
N 1280 330 1280 350 {lab=QB}
C {lab_pin.sym} 1280 350 3 0 {name=l34 sig_type=std_logic lab=QB}
N 1240 300 1220 300 {lab=x}
C {lab_pin.sym} 1220 300 0 0 {name=l35 sig_type=std_logic lab=x}
N 1280 300 1300 300 {lab=VDD}
C {lab_pin.sym} 1300 300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {2x Wn: balanced} 1320 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 460 0 0 {name=MOQBN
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
N 1280 430 1280 410 {lab=QB}
C {lab_pin.sym} 1280 410 1 0 {name=l37 sig_type=std_logic lab=QB}
N 1280 490 1280 510 {lab=VSS}
C {lab_pin.sym} 1280 510 3 0 {name=l38 sig_type=std_logic lab=VSS}
N 1240 460 1220 460 {lab=x}
C {lab_pin.sym} 1220 460 0 0 {name=l39 sig_type=std_logic lab=x}
N 1280 460 1300 460 {lab=VSS}
C {lab_pin.sym} 1300 460 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {output: unit drive} 1320 430 0 0 0.2 0.2 {}
T {keeper: xb = not x and x = not xb while EN low (clocked inverters)} 0 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MKXP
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
N 20 870 20 850 {lab=VDD}
C {lab_pin.sym} 20 850 1 0 {name=l41 sig_type=std_logic lab=VDD}
N 20 930 20 950 {lab=mkx_p}
C {lab_pin.sym} 20 950 3 0 {name=l42 sig_type=std_logic lab=mkx_p}
N -20 900 -40 900 {lab=x}
C {lab_pin.sym} -40 900 0 0 {name=l43 sig_type=std_logic lab=x}
N 20 900 40 900 {lab=VDD}
C {lab_pin.sym} 40 900 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {keeper: minimum} 60 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1060 0 0 {name=MKXPC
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
N 20 1030 20 1010 {lab=mkx_p}
C {lab_pin.sym} 20 1010 1 0 {name=l45 sig_type=std_logic lab=mkx_p}
N 20 1090 20 1110 {lab=xb}
C {lab_pin.sym} 20 1110 3 0 {name=l46 sig_type=std_logic lab=xb}
N -20 1060 -40 1060 {lab=EN}
C {lab_pin.sym} -40 1060 0 0 {name=l47 sig_type=std_logic lab=EN}
N 20 1060 40 1060 {lab=VDD}
C {lab_pin.sym} 40 1060 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {clock gate: off while transparent} 60 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=MKXNC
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
N 20 1190 20 1170 {lab=xb}
C {lab_pin.sym} 20 1170 1 0 {name=l49 sig_type=std_logic lab=xb}
N 20 1250 20 1270 {lab=mkx_n}
C {lab_pin.sym} 20 1270 3 0 {name=l50 sig_type=std_logic lab=mkx_n}
N -20 1220 -40 1220 {lab=ENB}
C {lab_pin.sym} -40 1220 0 0 {name=l51 sig_type=std_logic lab=ENB}
N 20 1220 40 1220 {lab=VSS}
C {lab_pin.sym} 40 1220 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {clock gate: off while transparent} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1380 0 0 {name=MKXN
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
N 20 1350 20 1330 {lab=mkx_n}
C {lab_pin.sym} 20 1330 1 0 {name=l53 sig_type=std_logic lab=mkx_n}
N 20 1410 20 1430 {lab=VSS}
C {lab_pin.sym} 20 1430 3 0 {name=l54 sig_type=std_logic lab=VSS}
N -20 1380 -40 1380 {lab=x}
C {lab_pin.sym} -40 1380 0 0 {name=l55 sig_type=std_logic lab=x}
N 20 1380 40 1380 {lab=VSS}
C {lab_pin.sym} 40 1380 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {keeper: minimum} 60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 900 0 0 {name=MKXBP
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
N 860 870 860 850 {lab=VDD}
C {lab_pin.sym} 860 850 1 0 {name=l57 sig_type=std_logic lab=VDD}
N 860 930 860 950 {lab=mkxb_p}
C {lab_pin.sym} 860 950 3 0 {name=l58 sig_type=std_logic lab=mkxb_p}
N 820 900 800 900 {lab=xb}
C {lab_pin.sym} 800 900 0 0 {name=l59 sig_type=std_logic lab=xb}
N 860 900 880 900 {lab=VDD}
C {lab_pin.sym} 880 900 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {keeper: minimum} 900 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1060 0 0 {name=MKXBPC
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
N 860 1030 860 1010 {lab=mkxb_p}
C {lab_pin.sym} 860 1010 1 0 {name=l61 sig_type=std_logic lab=mkxb_p}
N 860 1090 860 1110 {lab=x}
C {lab_pin.sym} 860 1110 3 0 {name=l62 sig_type=std_logic lab=x}
N 820 1060 800 1060 {lab=EN}
C {lab_pin.sym} 800 1060 0 0 {name=l63 sig_type=std_logic lab=EN}
N 860 1060 880 1060 {lab=VDD}
C {lab_pin.sym} 880 1060 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {clock gate: off while transparent} 900 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1220 0 0 {name=MKXBNC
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
N 860 1190 860 1170 {lab=x}
C {lab_pin.sym} 860 1170 1 0 {name=l65 sig_type=std_logic lab=x}
N 860 1250 860 1270 {lab=mkxb_n}
C {lab_pin.sym} 860 1270 3 0 {name=l66 sig_type=std_logic lab=mkxb_n}
N 820 1220 800 1220 {lab=ENB}
C {lab_pin.sym} 800 1220 0 0 {name=l67 sig_type=std_logic lab=ENB}
N 860 1220 880 1220 {lab=VSS}
C {lab_pin.sym} 880 1220 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {clock gate: off while transparent} 900 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1380 0 0 {name=MKXBN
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
N 860 1350 860 1330 {lab=mkxb_n}
C {lab_pin.sym} 860 1330 1 0 {name=l69 sig_type=std_logic lab=mkxb_n}
N 860 1410 860 1430 {lab=VSS}
C {lab_pin.sym} 860 1430 3 0 {name=l70 sig_type=std_logic lab=VSS}
N 820 1380 800 1380 {lab=xb}
C {lab_pin.sym} 800 1380 0 0 {name=l71 sig_type=std_logic lab=xb}
N 860 1380 880 1380 {lab=VSS}
C {lab_pin.sym} 880 1380 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {keeper: minimum} 900 1350 0 0 0.2 0.2 {}
