* ==============================================================================
* outbuf.spice
* Quadrature output buffer into 100 fF
* ==============================================================================
* Non-inverting, two stages: fan-out ~4 from the divider's unit output, ~3 between the stages,
* ~4 into the load. The last stage, 12 unit inverters (Wn 7.8 um, Wp 15.6 um), rises 10-90% in
* ~127 ps into 100 fF at ss_hot (outbuf bench; limit 150 ps, x10 gave 146 ps).
* Written as devices, not over the shared inv leaf, so that a deck joining this cell with others
* holds no repeated subcircuit (ngspice 45 loses the next subcircuit after a repeated one).
.subckt outbuf VDD VSS IN OUT

* first stage x4
XB1P ob_mid IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 m=4    ; a third of the last stage's gate
+ ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223 nrs=0.223
XB1N ob_mid IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=4   ; unit inverter ratio P/N = 2
+ ad=0.189 as=0.189 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446
C_ob_mid ob_mid VSS 2.5f                                                ; wire 2 fF + 0.5 fF x 1

* last stage x12
XB2P OUT ob_mid VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 m=12  ; rise is the slower edge into C_L
+ ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223 nrs=0.223
XB2N OUT ob_mid VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=12
+ ad=0.189 as=0.189 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446
.ends outbuf
