* First cut (dco helper): start-up, EN and the 0.3 us settling not yet benched (benches/bias/bias.sp pending).
* bias: beta-multiplier reference (poly resistor), start-up, enable, and a replica that makes VBP
* from VBN so the ring's P/N tail currents keep their ratio over corners (R7).
* Reference ~10 uA a branch at tt (54 uA from VDD in all, 0.1 mW); the ring tails (W 28 N / 56 P, L 1) mirror it x20.
.subckt bias VDD VSS EN VBN VBP
* enable inverter (digital, minimum devices)
XMEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
* M1: diode, the ring's N-tail master (1/20 of a ring tail: W 1.4, L 1 = tail length)
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1
* M2: 4x M1 with the poly resistor in its source (K = 4 beta multiplier)
XM2 pg VBN rs VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 nf=1
* R: xhigh_po 0.69 x 2.5 um (~7 kOhm); its negative TC and the beta multiplier's 1/mu give more current hot,
* which offsets the slow corner (r = 1.2 with the ring current-starved)
XR rs VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=2.5
* M3/M4: PMOS mirror closing the loop (L 1 for output resistance)
XM3 pg pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XM4 VBN pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
* replica: an N tail master copy pulls the reference current from a P diode that is 1/20 of a ring
* P tail (W 2.8, L 1): VBP follows VBN so the P/N tail ratio holds over corners
XM5 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1
XM6 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2.8 L=1 nf=1
* start-up: weak long pull-up makes su high while VBN is low; su pulls pg down until VBN rises
XMS1 su enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
XMS2 su VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMS3 pg su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
* disable: EN low pulls VBN to VSS and pg, VBP to VDD
XMD1 VBN enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMD2 pg EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMD3 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
* wire loads (2 fF + 0.5 fF per fan-out); VBN/VBP also carry the ring tails' gates
cwn VBN VSS 5f
cwp VBP VSS 3.5f
cwg pg VSS 3f
.ends bias
