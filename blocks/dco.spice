* =====================================================================================================
* dco.spice
* Three-stage starved ring DCO with band and fine banks
* =====================================================================================================
* Wire capacitors stand in until the DCO is drawn: ring nodes and CKV 5 fF, other nets 2 fF + 0.5 fF
* a fan-out. Parallel units on one node are one instance with m=, so the units of a bank bit count once.
.subckt dco VDD VSS VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6
+ FINE7 DITHER P0 P1 P2 P3 P4 P5 CKV CKVB

* ---------------------------------------------------------------------------------------------------
* Ring
* ---------------------------------------------------------------------------------------------------
xs1 VDD VSS VBN VBP C A dco_stage          ; tails 28/56 um^2 (>= 14 um^2 for flicker), mirror the bias x20
xs2 VDD VSS VBN VBP A B dco_stage          ; same stage on every node, so the three delays match
xs3 VDD VSS VBN VBP B C dco_stage
cwA A VSS 5f
cwB B VSS 5f
cwC C VSS 5f

* ---------------------------------------------------------------------------------------------------
* Band bank
* ---------------------------------------------------------------------------------------------------
* BAND_k high turns the 2^k units of bit k off on every node, which raises the frequency. Each bit's
* inverter drives only switch gates (a DC load), so a minimum inverter is enough.
* A unit's switch sits between the ring node and its MIM, whose other plate is grounded. An off
* unit's inner node then has no path to follow the ring, so a band change leaves no charge that
* creeps (R33); the MIM is 1.1 um square because the switch passes only up to VDD - Vt.

* bit 0
xbi0 VDD VSS BAND0 bsw0 dco_inv
cwb0 bsw0 VSS 3.5f
xb0A A bsw0 VSS dco_band_unit m=1          ; one unit a node
xb0B B bsw0 VSS dco_band_unit m=1
xb0C C bsw0 VSS dco_band_unit m=1

* bit 1
xbi1 VDD VSS BAND1 bsw1 dco_inv
cwb1 bsw1 VSS 5f
xb1A A bsw1 VSS dco_band_unit m=2          ; binary weight 2
xb1B B bsw1 VSS dco_band_unit m=2
xb1C C bsw1 VSS dco_band_unit m=2

* bit 2
xbi2 VDD VSS BAND2 bsw2 dco_inv
cwb2 bsw2 VSS 8f
xb2A A bsw2 VSS dco_band_unit m=4          ; binary weight 4
xb2B B bsw2 VSS dco_band_unit m=4
xb2C C bsw2 VSS dco_band_unit m=4

* bit 3
xbi3 VDD VSS BAND3 bsw3 dco_inv
cwb3 bsw3 VSS 14f
xb3A A bsw3 VSS dco_band_unit m=8          ; binary weight 8
xb3B B bsw3 VSS dco_band_unit m=8
xb3C C bsw3 VSS dco_band_unit m=8

* bit 4
xbi4 VDD VSS BAND4 bsw4 dco_inv
cwb4 bsw4 VSS 26f
xb4A A bsw4 VSS dco_band_unit m=16         ; binary weight 16
xb4B B bsw4 VSS dco_band_unit m=16
xb4C C bsw4 VSS dco_band_unit m=16

* ---------------------------------------------------------------------------------------------------
* Fine array
* ---------------------------------------------------------------------------------------------------
* Every fine device is an NMOS varactor of L 0.55 (gate on the ring node, source and drain on its
* control), so all bits share one C-V curve and one corner shift. FINE_k high takes the control to
* VDD, which stops the channel forming and raises the frequency. Bits 4 to 7 are 1, 2, 4 and 8 units
* of W 0.58, 16 LSB each. Bits 0 to 3 and DITHER are pairs: a wider device on the true control
* against a unit on the complement, so the step is their width difference.
* Every width stays inside the model's 0.55-1.0 um bin. A pair across a bin edge parted from the
* units by up to 30% over the corners.
* The controls are driven by four minimum inverters in parallel. With one, the control followed the
* ring by ~45 mV and the pairs lost 12% against the units at ss_hot.
* Each node carries two pairs and five units, so the three nodes weigh alike. With one pair fewer,
* node C weighed 3% more, worth 0.5-1 LSB at the carries into bits 4 to 7.

* bit 0
xfi0 VDD VSS FINE0 fb0 dco_inv m=4
xft0 VDD VSS fb0 ft0 dco_inv m=4
cwfb0 fb0 VSS 3f
cwft0 ft0 VSS 2.5f
XMF0A ft0 A ft0 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nrd=0.4677 nrs=0.4677 ; unit + 0.04 um: 1 LSB
XMB0A fb0 A fb0 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5 ; unit, on while FINE0 is high

* bit 1
xfi1 VDD VSS FINE1 fb1 dco_inv m=4
xft1 VDD VSS fb1 ft1 dco_inv m=4
cwfb1 fb1 VSS 3f
cwft1 ft1 VSS 2.5f
XMF1B ft1 B ft1 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.66 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 nrd=0.4394 nrs=0.4394 ; unit + 0.08 um: 2 LSB
XMB1B fb1 B fb1 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5

* bit 2
xfi2 VDD VSS FINE2 fb2 dco_inv m=4
xft2 VDD VSS fb2 ft2 dco_inv m=4
cwfb2 fb2 VSS 3f
cwft2 ft2 VSS 2.5f
XMF2C ft2 C ft2 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.735 nf=1 ad=0.2131 as=0.2131 pd=2.05 ps=2.05 nrd=0.3946 nrs=0.3946 ; unit + 0.155 um: 4 LSB, trimmed at tt to the carries into bits 4 to 7
XMB2C fb2 C fb2 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5

* bit 3
xfi3 VDD VSS FINE3 fb3 dco_inv m=4
xft3 VDD VSS fb3 ft3 dco_inv m=4
cwfb3 fb3 VSS 3f
cwft3 ft3 VSS 2.5f
XMF3A ft3 A ft3 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.735 nf=1 ad=0.2131 as=0.2131 pd=2.05 ps=2.05 nrd=0.3946 nrs=0.3946 ; two 4 LSB pairs, so that A and B each carry two pairs
XMB3A fb3 A fb3 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5
XMF3B ft3 B ft3 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.735 nf=1 ad=0.2131 as=0.2131 pd=2.05 ps=2.05 nrd=0.3946 nrs=0.3946
XMB3B fb3 B fb3 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5

* bits 4 to 7
xfi4 VDD VSS FINE4 fb4 dco_inv m=4
xft4 VDD VSS fb4 ft4 dco_inv m=4
cwfb4 fb4 VSS 2.5f
cwft4 ft4 VSS 2.5f
XMF4C ft4 C ft4 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5 ; unit: 16 LSB

xfi5 VDD VSS FINE5 fb5 dco_inv m=4
xft5 VDD VSS fb5 ft5 dco_inv m=4
cwfb5 fb5 VSS 2.5f
cwft5 ft5 VSS 3f
XMF5A ft5 A ft5 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5
XMF5B ft5 B ft5 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5

xfi6 VDD VSS FINE6 fb6 dco_inv m=4
xft6 VDD VSS fb6 ft6 dco_inv m=4
cwfb6 fb6 VSS 2.5f
cwft6 ft6 VSS 3.5f
XMF6A ft6 A ft6 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5
XMF6B ft6 B ft6 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5
XMF6C ft6 C ft6 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5 m=2

xfi7 VDD VSS FINE7 fb7 dco_inv m=4
xft7 VDD VSS fb7 ft7 dco_inv m=4
cwfb7 fb7 VSS 2.5f
cwft7 ft7 VSS 4.5f
XMF7A ft7 A ft7 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5 m=3
XMF7B ft7 B ft7 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5 m=3
XMF7C ft7 C ft7 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5 m=2

* dither
xfi8 VDD VSS DITHER fb8 dco_inv m=4
xft8 VDD VSS fb8 ft8 dco_inv m=4
cwfb8 fb8 VSS 3f
cwft8 ft8 VSS 2.5f
XMF8C ft8 C ft8 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 nrd=0.4677 nrs=0.4677 ; as bit 0, on C to balance the nodes
XMB8C fb8 C fb8 VSS sky130_fd_pr__nfet_01v8 L=0.55 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 nrd=0.5 nrs=0.5

* ---------------------------------------------------------------------------------------------------
* Phase buffers
* ---------------------------------------------------------------------------------------------------
* Each ring node feeds a true path of two inverters and a complement path of three. The first stages
* are equal and load the ring as before, and their N is wide enough to put the threshold near the ring
* node's midpoint (0.80 V at ss_hot, 0.83 V at tt), where the node's duty is nearest 50%. The midpoint
* sits below VDD/2 because the PMOS tail holds the node's top ~0.2 V under VDD. A cross-coupled pair on
* each output pair (P_k, P_k+3) pulls the true and complement edges together and shares the selected
* phase's mux load between both output stages. CKV and CKVB are buffered from P3 and P0.
* Output stages are sized to their own loads within the DCO's 2 mW. P0, P1 and P2 also drive the
* sampler's replica switches, and P4 and P5 the mux's longer m45 branch, so their stages are larger
* than P3's. A selected phase still runs 7-13 ps later than an idle one at tt, and the middle stages
* and trim capacitors centre every phase between the two, which sets the spacing across SEL.
* P4 and P5 carry the gates of a CKV stage as a dummy, with drains on the rails so that they draw no
* switching power. P1 and P2 carry none, because their replica switch is already the heavier load.
* Each phase carries 3.5-4 fF of wire.

* node A: P0 true, P3 complement
XMa1Ap a1A A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 ; first stage, true path: 2.0 um of gate as before, so the ring load is unchanged
XMa1An a1A A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 ; N 0.8 of the 2.0 um: threshold at the ring node's midpoint
XMc1Ap c1A A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 ; first stage, complement path: same threshold
XMc1An c1A A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625
XMa2Ap P0 a1A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0518 nrs=0.0518 ; output stage: mux and replica switches, CKVB stage and pair
XMa2An P0 a1A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.3 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0.1261 nrs=0.1261
XMc2Ap c2A c1A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 ; middle stage: centres P3's edge between its idle and selected timing
XMc2An c2A c1A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273
XMc3Ap P3 c2A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.0806 nrs=0.0806 ; output stage: mux switch, CKV stage and pair; no replica
XMc3An P3 c2A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XMxAp P3 P0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 ; cross-coupled pair, ~1/3 of the output stage: pulls P0 and P3 together
XMxAn P3 P0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.3412 nrs=0.3412
XMyAp P0 P3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMyAn P0 P3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.3412 nrs=0.3412
XMk2Ap CKV P3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 ; CKV from P3: two latch clocks and wire
XMk2An CKV P3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.3412 nrs=0.3412
XMkb3Ap CKVB P0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 ; CKVB from P0
XMkb3An CKVB P0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.3412 nrs=0.3412
cwa1A a1A VSS 2.5f
cwc1A c1A VSS 2.5f
cwc2A c2A VSS 2.5f
cwP0 P0 VSS 4f
ctP0 P0 VSS 3.5f        ; trim: centres P0 at tt
cwP3 P3 VSS 3.5f

* node B: P4 true, P1 complement
XMa1Bp a1B B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 ; as node A
XMa1Bn a1B B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625
XMc1Bp c1B B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417
XMc1Bn c1B B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625
XMa2Bp P4 a1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0518 nrs=0.0518 ; output stage: the mux's m45 branch, as heavy as a replica
XMa2Bn P4 a1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.35 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 nrd=0.1234 nrs=0.1234
XMc2Bp c2B c1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.1115 nrs=0.1115 ; middle stage, set as node A's
XMc2Bn c2B c1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.2636 nrs=0.2636
XMc3Bp P1 c2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0518 nrs=0.0518 ; output stage: mux and replica switches
XMc3Bn P1 c2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.3 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0.1261 nrs=0.1261
XMxBp P1 P4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036 ; pair, stronger than node A's: P1 and P4 carry the larger loads
XMxBn P1 P4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.2522 nrs=0.2522
XMyBp P4 P1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036
XMyBn P4 P1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.2522 nrs=0.2522
XMdkbBp VDD P4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 ; gate-only dummy of the CKVB stage: drains on the rails, no switching power
XMdkbBn VSS P4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.3412 nrs=0.3412
cwa1B a1B VSS 2.5f
cwc1B c1B VSS 2.5f
cwc2B c2B VSS 2.5f
cwP4 P4 VSS 3.5f
ctP4 P4 VSS 9f          ; trim: stands in for the replica switch P4 lacks
cwP1 P1 VSS 4f

* node C: P2 true, P5 complement
XMa1Cp a1C C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417
XMa1Cn a1C C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625
XMc1Cp c1C C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417
XMc1Cn c1C C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625
XMa2Cp P2 a1C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0518 nrs=0.0518 ; output stage: mux and replica switches
XMa2Cn P2 a1C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.3 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0.1261 nrs=0.1261
XMc2Cp c2C c1C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0.1526 nrs=0.1526 ; middle stage, set as node A's
XMc2Cn c2C c1C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625
XMc3Cp P5 c2C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0518 nrs=0.0518 ; output stage: the mux's m45 branch
XMc3Cn P5 c2C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.35 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 nrd=0.1234 nrs=0.1234
XMxCp P5 P2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036 ; pair, as node B's
XMxCn P5 P2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.2522 nrs=0.2522
XMyCp P2 P5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036
XMyCn P2 P5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 nrd=0.2522 nrs=0.2522
XMdkCp VDD P5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 ; gate-only dummy of the CKV stage
XMdkCn VSS P5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.3412 nrs=0.3412
cwa1C a1C VSS 2.5f
cwc1C c1C VSS 2.5f
cwc2C c2C VSS 2.5f
cwP2 P2 VSS 4f
cwP5 P5 VSS 3.5f
ctP5 P5 VSS 5f          ; trim: stands in for the replica switch P5 lacks

* clock outputs
cwCKV CKV VSS 5f
cwCKVB CKVB VSS 5f
.ends dco
