* =====================================================================================================
* bias.spice
* Threshold-referenced current, start-up and filtered tail biases
* =====================================================================================================
* The reference is M1's gate-source voltage over XR, which falls with temperature as fast as the
* ring at a fixed current speeds up (~0.11% a degree C), so band 20 at a held code stays within
* about +-2% over -40 to 125 C; the bands with many units on still slow when hot. The output diodes
* carry twice the core's ~8.5 uA, and the ring tails (W 28 N / 56 P, L 1) mirror them x20 through RC
* filters with corners of ~10 kHz and ~15 kHz.
.subckt bias VDD VSS EN VBN VBP

* ---------------------------------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------------------------------
XMEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1

* ---------------------------------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------------------------------
* M1 runs in weak inversion, where its VGS falls ~1 mV a degree C. Its width sets that slope against
* XR's: at W/L 120/0.5 the ring ran 1.3% fast at the hot end at tt, at 240/0.5 within +-1%
* (held-code decks, band 20). L is 0.5 because at L 1 M1's gate capacitance put a pole at na close
* enough to nb's that the core oscillated; CC makes nb's pole dominant.
* XR is high_po, whose temperature coefficient the kit models; xhigh_po's body is a behavioural
* resistor in ngspice, so its coefficient is not simulated and it is kept out of the reference.
* The mirrors on pg are LVT, since a standard PMOS diode leaves M2 no drain headroom above M1's VGS.
XM1 nb na VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=12         ; weak inversion, ~8.5 uA
XR na VSS VSS sky130_fd_pr__res_high_po w=0.35 l=56                ; ~77 kOhm: I = VGS(M1)/R
XM2 pg nb na VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1           ; follower: keeps na's pole high
XCC nb VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=1                ; ~1 pF, dominant pole of the core
XM3 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1
XM4 nb pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1         ; I(M3) into M1
XM9 bn pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1         ; I(M3)/2 into the NMOS gate diode
XM10 bn bn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 nf=1       ; 1/4 of M5, so M5 carries 2 x I(M3)

* output branches
* Each output diode has its own copy of the reference current, so the filter capacitors charge from
* these branches and never load the reference loop, which settles in a few ns on its own nodes.
XM7 dn pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 m=2    ; 2 x I(M3) into the N output diode
XM8 dn dn VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1          ; 1/20 of an N tail
XM5 dp bn VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1          ; 2 x I(M3) into the P output diode
XM6 dp dp VDD VDD sky130_fd_pr__pfet_01v8 W=2.8 L=1 nf=1          ; 1/20 of a P tail, so the P/N ratio holds over corners

* ---------------------------------------------------------------------------------------------------
* Output filters
* ---------------------------------------------------------------------------------------------------
* The diodes' noise (reference, mirrors and diodes, 140 Hz/sqrt(Hz) of ring frequency at 1 MHz at tt)
* is filtered before the tails. Each capacitor sits at the tails' side and goes to the rail of the
* tails it feeds, so supply and ground bounce leave the tails' VGS alone, and it is 5x the tails'
* gates (~0.7 pF N, ~1.2 pF P), so the ring's coupling through their gate-drain capacitance stays
* off VBN and VBP. VBP moves the ring less than VBN (-0.85 against 1.99 GHz a V at tt), so its
* resistor is the smaller. The ring's start from a DC point moves VBN by 19 fC over its
* capacitance, which then decays at RC. A band change moves the P tails' drains, whose gate-drain
* charge stays on VBP for its RC and leaves the band reading apart by the band it came from, so
* VBP's capacitor is 14.4 pF (at tt, 5.4 pF left 0.126 MHz of band memory and 14.4 pF 0.075 MHz).
* high_po, not xhigh_po: the resistors carry no DC current, and the xhigh_po model's voltage
* coefficient has its kink at zero volts, which stalled Newton at ss_hot. MIM, not MOS: the kit's
* FET with source, drain and bulk tied shows only its overlap capacitance in ngspice, so a MOS
* capacitor would be far larger in silicon than simulated.
XRFN dn VBN VSS sky130_fd_pr__res_high_po w=0.35 l=2000          ; ~2.0 MOhm
XCFN VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=4             ; 7.2 pF + N tails' gates: ~10 kHz, tau 16 us
XRFP dp VBP VSS sky130_fd_pr__res_high_po w=0.35 l=700           ; ~0.70 MOhm
XCFP VBP VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=8             ; 14.4 pF + P tails' gates: ~15 kHz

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
XM7F dnf g7f VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 m=24 ; x12 M7
XM8F dnf dnf VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1 m=12  ; x12 M8, idle once M7F is off
XM5F dpf g5f VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1 m=20  ; x20 M5
XM6F dpf dpf VDD VDD sky130_fd_pr__pfet_01v8 W=2.8 L=1 nf=1 m=20  ; x20 M6
XG7 pg fs g7f VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1         ; copies' gates from the reference
XG7P pg fsb g7f VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1   ; pg sits at 0.8-1.4 V: a gate of both types
XG5 bn fs g5f VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XG5P bn fsb g5f bn sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1   ; bn sits mid-rail: LVT, well on bn
XO7 g7f fm VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1     ; copies off, after their gates open
XO7E g7f EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1    ; and while EN is low
XO5 g5f fmb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XJNN dnf fs VBN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1       ; copies to the capacitors
XJND VBN fs VBN VBN sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1   ; dummy: takes back XJNP's charge on opening
XJNP dnf fsb VBN VBN sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1   ; LVT, well on VBN: 0.9 V of VGS at ss_cold
XJPN dpf fs VBP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
XJPP dpf fsb VBP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
XBNN dn fb VBN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1        ; resistor bypass
XBNP dn fbb VBN VBN sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
XBPN dp fb VBP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XBPP dp fbb VBP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1

* timer
* tm ramps on a copy of the reference current (~1 uA) from the time the start-up lets go, so the
* time tracks the reference and starts only once it runs. fs falls as tm passes ~0.65 V, fm at
* ~0.85 V and fb at ~1.1 V (tt: about 0.29, 0.42 and 0.48 us from EN).
XMT tm pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1        ; ~I(M3)/8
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
* alone: MS4 copies half of M3's current into RD (5 x R), so det sits near 2.5 x VGS(M1) (1.2 to 1.5 V)
* at the intended point and below MS2's threshold whenever the reference runs under about half of
* it. su then stays high and MS3 lifts nb, which opens M2, until the loop carries itself.
XMS4 det pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1       ; I(M3)/2
XRD det VSS VSS sky130_fd_pr__res_high_po w=0.35 l=280            ; 5 x R, tracks its corner
XMS1 su enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1        ; weak pull-up, ~3 uA
XMS2 su det VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XMS3 VDD su nb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1          ; follower, stops at su - VT

* ---------------------------------------------------------------------------------------------------
* Disable
* ---------------------------------------------------------------------------------------------------
* The outputs are cleared through the switches, which the cleared timer holds closed.
XMD1 nb enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMD3 bn enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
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
cwnb nb VSS 3.5f
cwna na VSS 5f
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
