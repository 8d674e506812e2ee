* =====================================================================================================
* bias.spice
* Beta-multiplier reference, start-up and filtered tail biases
* =====================================================================================================
* Reference ~18 uA a branch at tt. The ring tails (W 28 N / 56 P, L 1) mirror it x20 from the
* output diodes through RC filters with corners of ~10 kHz (VBN) and ~35 kHz (VBP).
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
* Each output diode has its own copy of the reference current, so the filter capacitors charge from
* these branches and never load the reference loop, which settles in a few ns on its own nodes.
XM7 dn pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1            ; I(M3) into the N output diode
XM8 dn dn VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1          ; as M1
XM5 dp bn VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1          ; I(M1) into the P output diode
XM6 dp dp VDD VDD sky130_fd_pr__pfet_01v8 W=2.8 L=1 nf=1          ; 1/20 of a P tail, so the P/N ratio holds over corners

* ---------------------------------------------------------------------------------------------------
* Output filters
* ---------------------------------------------------------------------------------------------------
* The diodes' noise (reference, mirrors and diodes, 140 Hz/sqrt(Hz) of ring frequency at 1 MHz at tt)
* is filtered before the tails. Each capacitor sits at the tails' side and goes to the rail of the
* tails it feeds, so supply and ground bounce leave the tails' VGS alone, and it is 5x the tails'
* gates (~0.7 pF N, ~1.2 pF P), so the ring's coupling through their gate-drain capacitance stays
* off VBN and VBP. VBP moves the ring ~8x less than VBN, so its filter is the lighter. The ring's
* start from a DC point moves VBN by 19 fC over its capacitance, which then decays at RC, so VBN's
* capacitor is the larger and its corner the lower.
* high_po, not xhigh_po: the resistors carry no DC current, and the xhigh_po model's voltage
* coefficient has its kink at zero volts, which stalled Newton at ss_hot. MIM, not MOS: the kit's
* FET with source, drain and bulk tied shows only its overlap capacitance in ngspice, so a MOS
* capacitor would be far larger in silicon than simulated.
XRFN dn VBN VSS sky130_fd_pr__res_high_po w=0.35 l=2000          ; ~2.0 MOhm
XCFN VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=4             ; 7.2 pF + N tails' gates: ~10 kHz, tau 16 us
XRFP dp VBP VSS sky130_fd_pr__res_high_po w=0.35 l=700           ; ~0.70 MOhm
XCFP VBP VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=3             ; 5.4 pF + P tails' gates: ~34 kHz

* ---------------------------------------------------------------------------------------------------
* Fast start
* ---------------------------------------------------------------------------------------------------
* Through the resistors alone the capacitors would take ~50 us to charge. While fs is high (~0.15 us
* from the start-up's release), a copy of each output branch (x12 N, x8 P, built of the branch's
* own units so the two diodes sit at one point) drives its capacitor through a transmission gate,
* and while fb is high (~0.12 us longer) small switches join each diode to its capacitor. The
* copies are cut off by their gates first, and their current sources are turned off only at fm,
* because a copy turned off while still joined drives its whole current into the output. The
* diodes alone then pull the capacitors onto their own point, so that a mismatch between copy and
* diode is not left on the capacitors to decay at RC. The bypass switches are small because their
* charge on opening stays on the capacitors. The copies' gates hang on pg and bn throughout, since
* switching them there kicks the reference.
XM7F dnf g7f VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=12    ; x12 M7
XM8F dnf dnf VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1 m=12  ; x12 M8, idle once M7F is off
XM5F dpf g5f VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1 m=8   ; x8 M5
XM6F dpf dpf VDD VDD sky130_fd_pr__pfet_01v8 W=2.8 L=1 nf=1 m=8   ; x8 M6
XG7 pg fs g7f VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1         ; copies' gates from the reference
XG5 bn fs g5f VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XG5P bn fsb g5f bn sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1   ; bn sits mid-rail: LVT, well on bn
XO7 g7f fm VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1     ; copies off, after their gates open
XO7E g7f EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1    ; and while EN is low
XO5 g5f fmb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XJNN dnf fs VBN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1       ; copies to the capacitors
XJND VBN fs VBN VBN sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1   ; dummy: takes back XJNP's charge on opening
XJNP dnf fsb VBN VBN sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1   ; LVT, well on VBN: 0.9 V of VGS at ss_cold
XJPN dpf fs VBP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XJPP dpf fsb VBP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XBNN dn fb VBN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1        ; resistor bypass
XBNP dn fbb VBN VBN sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
XBPN dp fb VBP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XBPP dp fbb VBP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1

* timer
* tm ramps on a copy of the reference current (~1.5 uA) from the time the start-up lets go, so the
* time tracks the reference and starts only once it runs. fs falls as tm passes ~0.65 V, fm at
* ~0.85 V and fb at ~1.1 V (tt: 0.20, 0.26 and 0.33 us from EN).
XMT tm pg VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2 nf=1          ; ~I(M3)/16
XMTR tm enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1   ; cleared while EN is low
XMTS tm su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1    ; and while the start-up pushes
XCT tm VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1               ; 0.39 pF

* supply ramp
* While VDD still rises the reference runs short of its current, so tm is held down by a copy of
* the ramp's current through XCH (0.5 uA at 1 V/us, x6) and starts only once VDD has arrived. XRH
* keeps the supply's ripple out.
XCH VDD hpa sky130_fd_pr__cap_mim_m3_1 W=16 L=16 m=1              ; 0.51 pF
XRH hpa hp VSS sky130_fd_pr__res_high_po w=0.35 l=200            ; ~0.2 MOhm
XMH hp hp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XMHM tm hp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 m=6

* thresholds
XI1N fs tm VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1        ; low threshold
XI1P fs tm VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1
XI2N fsb fs VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XI2P fsb fs VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XI3N fb tm VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1        ; high threshold
XI3P fb tm VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1
XI4N fbb fb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XI4P fbb fb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XI7N fm tm VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1      ; middle threshold
XI7P fm tm VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XI8N fmb fm VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XI8P fmb fm VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1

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
* The outputs are cleared through the switches, which the cleared timer holds closed.
XMD1 bn enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMD2 pg EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMD4 su enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMD5 dn enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMD6 dp EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1

* ---------------------------------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------------------------------
cwn VBN VSS 5f
cwp VBP VSS 3.5f
cwdn dn VSS 3.5f
cwdp dp VSS 3.5f
cwdnf dnf VSS 3.5f
cwdpf dpf VSS 3.5f
cwbn bn VSS 3.5f
cwg pg VSS 4f
cwd det VSS 2.5f
cws su VSS 3f
cwt tm VSS 3.5f
cwhp hp VSS 2.5f
cwfs fs VSS 4f
cwfsb fsb VSS 4f
cwfb fb VSS 3.5f
cwfbb fbb VSS 3f
cwg7 g7f VSS 3f
cwg5 g5f VSS 3f
cwfm fm VSS 3f
cwfmb fmb VSS 3f
.ends bias
