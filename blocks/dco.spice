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

* bit 0
xbi0 VDD VSS BAND0 bsw0 dco_inv
cwb0 bsw0 VSS 3.5f
xb0A A bsw0 VSS dco_band_unit m=1          ; one 2.6 fF MIM unit a node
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
* FINE_k high depletes the wide varactor of each pair and inverts the narrow one, which lowers the
* node capacitance and raises the frequency. Each bit has two minimum inverters, giving the true
* and complement controls of its pairs.

* bit 0
xfi0 VDD VSS FINE0 fb0 dco_inv
xft0 VDD VSS fb0 ft0 dco_inv
cwfb0 fb0 VSS 3f
cwft0 ft0 VSS 2.5f
xf0A A ft0 fb0 VSS dco_fine_unit m=1       ; one LSB pair

* bit 1
xfi1 VDD VSS FINE1 fb1 dco_inv
xft1 VDD VSS fb1 ft1 dco_inv
cwfb1 fb1 VSS 3.5f
cwft1 ft1 VSS 3f
xf1B B ft1 fb1 VSS dco_fine_unit m=1       ; two LSB pairs, spread over B and C
xf1C C ft1 fb1 VSS dco_fine_unit m=1

* bit 2
xfi2 VDD VSS FINE2 fb2 dco_inv
xft2 VDD VSS fb2 ft2 dco_inv
cwfb2 fb2 VSS 4.5f
cwft2 ft2 VSS 4f
xf2A A ft2 fb2 VSS dco_fine_unit m=2       ; four LSB pairs: two on A, one each on B and C
xf2B B ft2 fb2 VSS dco_fine_unit m=1
xf2C C ft2 fb2 VSS dco_fine_unit m=1

* bits 3 to 7
* Single varactors from here up. The width is the bit's share in LSBs times 0.084 fF over the
* varactor's swing per um (0.48 fF at L 0.15, 1.14 at L 0.3, 2.61 at L 0.6), trimmed at tt in band
* 19 to the LSB units. Longer devices keep the width near a micron.
xfi3 VDD VSS FINE3 fb3 dco_inv
xft3 VDD VSS fb3 ft3 dco_inv
cwfb3 fb3 VSS 2.5f
cwft3 ft3 VSS 2.5f
XMF3A ft3 A ft3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.454 nf=1 ad=0.4215 as=0.4215 pd=3.487 ps=3.487 nrd=0.1995 nrs=0.1995 ; 8 LSB on A, trim 1.038

xfi4 VDD VSS FINE4 fb4 dco_inv
xft4 VDD VSS fb4 ft4 dco_inv
cwfb4 fb4 VSS 2.5f
cwft4 ft4 VSS 2.5f
XMF4B ft4 B ft4 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1.224 nf=1 ad=0.355 as=0.355 pd=3.028 ps=3.028 nrd=0.2369 nrs=0.2369 ; 16 LSB on B, trim 1.038

xfi5 VDD VSS FINE5 fb5 dco_inv
xft5 VDD VSS fb5 ft5 dco_inv
cwfb5 fb5 VSS 2.5f
cwft5 ft5 VSS 2.5f
XMF5C ft5 C ft5 VSS sky130_fd_pr__nfet_01v8 L=0.6 W=1.095 nf=1 ad=0.3174 as=0.3174 pd=2.769 ps=2.769 nrd=0.2649 nrs=0.2649 ; 32 LSB on C, trim 1.063

xfi6 VDD VSS FINE6 fb6 dco_inv
xft6 VDD VSS fb6 ft6 dco_inv
cwfb6 fb6 VSS 2.5f
cwft6 ft6 VSS 3.5f
XMF6A ft6 A ft6 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1.518 nf=1 ad=0.4404 as=0.4404 pd=3.617 ps=3.617 nrd=0.191 nrs=0.191 ; 64/3 LSB a node, trim 0.966
XMF6B ft6 B ft6 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1.518 nf=1 ad=0.4404 as=0.4404 pd=3.617 ps=3.617 nrd=0.191 nrs=0.191 ; same on B
XMF6C ft6 C ft6 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1.518 nf=1 ad=0.4404 as=0.4404 pd=3.617 ps=3.617 nrd=0.191 nrs=0.191 ; same on C

xfi7 VDD VSS FINE7 fb7 dco_inv
xft7 VDD VSS fb7 ft7 dco_inv
cwfb7 fb7 VSS 2.5f
cwft7 ft7 VSS 3.5f
XMF7A ft7 A ft7 VSS sky130_fd_pr__nfet_01v8 L=0.6 W=1.355 nf=1 ad=0.3928 as=0.3928 pd=3.289 ps=3.289 nrd=0.2141 nrs=0.2141 ; 128/3 LSB a node, trim 0.986
XMF7B ft7 B ft7 VSS sky130_fd_pr__nfet_01v8 L=0.6 W=1.355 nf=1 ad=0.3928 as=0.3928 pd=3.289 ps=3.289 nrd=0.2141 nrs=0.2141 ; same on B
XMF7C ft7 C ft7 VSS sky130_fd_pr__nfet_01v8 L=0.6 W=1.355 nf=1 ad=0.3928 as=0.3928 pd=3.289 ps=3.289 nrd=0.2141 nrs=0.2141 ; same on C

* dither
xfi8 VDD VSS DITHER fb8 dco_inv
xft8 VDD VSS fb8 ft8 dco_inv
cwfb8 fb8 VSS 3f
cwft8 ft8 VSS 2.5f
xf8B B ft8 fb8 VSS dco_fine_unit m=1       ; one LSB pair, for the sigma-delta fraction

* ---------------------------------------------------------------------------------------------------
* Phase buffers
* ---------------------------------------------------------------------------------------------------
* Each ring node feeds two paths with equal first stages, so both switch at the same threshold on the
* slow ring edge. The true path has two inversions and a heavy first fan-out, the complement path
* three lighter ones, and the fan-outs make both take the same time. Node A's paths also drive the
* CKV and CKVB stages, and nodes B and C carry equal dummies so every ring node sees the same load.

* node A: P0 true, P3 complement
XMa1Ap a1A A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; first stage, true path
XMa1An a1A A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833     ; P 2.3x N: threshold near VDD/2
XMc1Ap c1A A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; first stage, complement path: same threshold
XMc1An c1A A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMa2Ap P0 a1A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208  ; drives the ~10 fF phase load
XMa2An P0 a1A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMc2Ap c2A c1A VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071  ; L 0.3: complement delay equals the true path's
XMc2An c2A c1A VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMc3Ap P3 c2A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208  ; drives the ~10 fF phase load
XMc3An P3 c2A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMk2Ap CKV a1A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028   ; 3x the phase stage for 3x its load
XMk2An CKV a1A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XMkb3Ap CKVB c2A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 ; 3x the phase stage for 3x its load
XMkb3An CKVB c2A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
cwa1A a1A VSS 3f
cwc1A c1A VSS 2.5f
cwc2A c2A VSS 3f

* node B: P4 true, P1 complement
XMa1Bp a1B B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; as node A
XMa1Bn a1B B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMc1Bp c1B B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071
XMc1Bn c1B B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMa2Bp P4 a1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208
XMa2Bn P4 a1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMc2Bp c2B c1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071
XMc2Bn c2B c1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMc3Bp P1 c2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208
XMc3Bn P1 c2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMdkBp dkB a1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028   ; dummy of the CKV stage
XMdkBn dkB a1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XMdkbBp dkbB c2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 ; dummy of the CKVB stage
XMdkbBn dkbB c2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
cwa1B a1B VSS 3f
cwc1B c1B VSS 2.5f
cwc2B c2B VSS 3f

* node C: P2 true, P5 complement
XMa1Cp a1C C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; as node A
XMa1Cn a1C C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMc1Cp c1C C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071
XMc1Cn c1C C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMa2Cp P2 a1C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208
XMa2Cn P2 a1C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMc2Cp c2C c1C VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071
XMc2Cn c2C c1C VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMc3Cp P5 c2C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208
XMc3Cn P5 c2C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMdkCp dkC a1C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028   ; dummy of the CKV stage
XMdkCn dkC a1C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XMdkbCp dkbC c2C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 ; dummy of the CKVB stage
XMdkbCn dkbC c2C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
cwa1C a1C VSS 3f
cwc1C c1C VSS 2.5f
cwc2C c2C VSS 3f

* clock outputs
cwCKV CKV VSS 5f
cwCKVB CKVB VSS 5f
.ends dco
