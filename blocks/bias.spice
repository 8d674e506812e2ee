* =====================================================================================================
* bias.spice
* Beta-multiplier reference, start-up and decoupled tail biases
* =====================================================================================================
* Reference ~18 uA a branch at tt. The ring tails (W 28 N / 56 P, L 1) mirror it x20 from the
* output diodes.
.subckt bias VDD VSS EN VBN VBP

* ---------------------------------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------------------------------
XMEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1

* ---------------------------------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------------------------------
XM1 bn bn VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1          ; 1/20 of an N tail
XM2 pg bn rs VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 nf=1           ; K = 4
XR rs VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=2.5             ; ~7.9 kOhm
XM3 pg pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XM4 bn pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1

* output branches
* Each output diode has its own copy of the reference current, so the output capacitors charge from
* these branches and never load the reference loop, which settles in a few ns on its own nodes.
XM7 VBN pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1           ; I(M3) into the N output diode
XM8 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1          ; as M1
XM5 VBP bn VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1         ; I(M1) into the P output diode
XM6 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2.8 L=1 nf=1          ; 1/20 of a P tail, so the P/N ratio holds over corners

* ---------------------------------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------------------------------
* The detector compares the reference current with the kit's own resistor instead of watching VBN
* alone: MS4 copies half of M3's current into RD (25 x R), so det sits near 10 x V(rs) (1.1 to 1.7 V)
* at the intended point and below MS2's threshold whenever the reference runs under about half of
* it. su then stays high and MS3 drives current into bn until the loop carries itself. A start-up
* that sees only "VBN low" let go at VBN ~0.7 V, where the loop's own surplus is ~3 uA.
XMS4 det pg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1           ; I(M3)/2
XRD det VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=62.5           ; 25 x R, tracks its corner
XMS1 su enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1        ; weak pull-up, ~3 uA
XMS2 su det VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XMS3 VDD su bn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1          ; follower, stops at su - VT

* ---------------------------------------------------------------------------------------------------
* Disable
* ---------------------------------------------------------------------------------------------------
XMD1 bn enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMD2 pg EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMD4 su enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMD5 VBN enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMD6 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1

* ---------------------------------------------------------------------------------------------------
* Output capacitors
* ---------------------------------------------------------------------------------------------------
* Each capacitor goes to the rail of the tails it feeds, so that supply and ground bounce leave the
* tails' VGS alone; with the output diodes' own 8-12 kOhm they make a ~15 MHz pole. The tails' own
* gates (~0.7 pF N, ~1.2 pF P) are most of each capacitor. A series resistor for a ~4 MHz corner was
* tried and dropped: VBN behind 34 kOhm took up the ring's coupling through the tails' gate-drain
* capacitance, and the DCO at a held code drifted by 0.5-1.3 MHz over its first 400 ns in the loop
* bench. MIM, not MOS: the kit's FET with source, drain and bulk tied shows only its overlap
* capacitance in ngspice, so a MOS capacitor would be far larger in silicon than simulated.
XCFN VBN VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=1             ; 0.29 pF + N tails' gates
XCFP VBP VDD sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=1             ; 0.29 pF + P tails' gates

* ---------------------------------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------------------------------
cwn VBN VSS 5f
cwp VBP VSS 3.5f
cwbn bn VSS 3f
cwg pg VSS 3f
cwd det VSS 2.5f
cws su VSS 2.5f
.ends bias
