* dco: three-stage current-starved ring (its tails set the current, which holds r = 1.4; tail flicker unchecked),
* 5-bit band bank (MIM units), 8-bit fine array + DITHER (NMOS varactors),
* six matched phase buffers P0..P5 = A, B-bar, C, A-bar, B, C-bar, and CKV/CKVB from node A.
* Leaves (xschem/*.sch): dco_stage, dco_band_unit, dco_fine_unit (LSB pair), dco_inv (code drivers); the
* width-scaled fine varactors and the phase buffers are devices here (each with its size reason).
* Wire loads until drawn: ring nodes and CKV 5 fF; other nets 2 fF + 0.5 fF per fan-out.
.subckt dco VDD VSS VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 DITHER P0 P1 P2 P3 P4 P5 CKV CKVB
* ring: stage k drives node X from the previous node; tails from VBN/VBP (>= 14 um^2 each, R7)
xs1 VDD VSS VBN VBP C A dco_stage
xs2 VDD VSS VBN VBP A B dco_stage
xs3 VDD VSS VBN VBP B C dco_stage
cwA A VSS 5f
cwB B VSS 5f
cwC C VSS 5f
* band bank: BAND_k high = caps off = frequency up; per bit an inverter makes the switch gate
xbi0 VDD VSS BAND0 bsw0 dco_inv
cwb0 bsw0 VSS 3.5f
xb0A0 A bsw0 VSS dco_band_unit
xb0B0 B bsw0 VSS dco_band_unit
xb0C0 C bsw0 VSS dco_band_unit
xbi1 VDD VSS BAND1 bsw1 dco_inv
cwb1 bsw1 VSS 5.0f
xb1A0 A bsw1 VSS dco_band_unit
xb1A1 A bsw1 VSS dco_band_unit
xb1B0 B bsw1 VSS dco_band_unit
xb1B1 B bsw1 VSS dco_band_unit
xb1C0 C bsw1 VSS dco_band_unit
xb1C1 C bsw1 VSS dco_band_unit
xbi2 VDD VSS BAND2 bsw2 dco_inv
cwb2 bsw2 VSS 8.0f
xb2A0 A bsw2 VSS dco_band_unit
xb2A1 A bsw2 VSS dco_band_unit
xb2A2 A bsw2 VSS dco_band_unit
xb2A3 A bsw2 VSS dco_band_unit
xb2B0 B bsw2 VSS dco_band_unit
xb2B1 B bsw2 VSS dco_band_unit
xb2B2 B bsw2 VSS dco_band_unit
xb2B3 B bsw2 VSS dco_band_unit
xb2C0 C bsw2 VSS dco_band_unit
xb2C1 C bsw2 VSS dco_band_unit
xb2C2 C bsw2 VSS dco_band_unit
xb2C3 C bsw2 VSS dco_band_unit
xbi3 VDD VSS BAND3 bsw3 dco_inv
cwb3 bsw3 VSS 14.0f
xb3A0 A bsw3 VSS dco_band_unit
xb3A1 A bsw3 VSS dco_band_unit
xb3A2 A bsw3 VSS dco_band_unit
xb3A3 A bsw3 VSS dco_band_unit
xb3A4 A bsw3 VSS dco_band_unit
xb3A5 A bsw3 VSS dco_band_unit
xb3A6 A bsw3 VSS dco_band_unit
xb3A7 A bsw3 VSS dco_band_unit
xb3B0 B bsw3 VSS dco_band_unit
xb3B1 B bsw3 VSS dco_band_unit
xb3B2 B bsw3 VSS dco_band_unit
xb3B3 B bsw3 VSS dco_band_unit
xb3B4 B bsw3 VSS dco_band_unit
xb3B5 B bsw3 VSS dco_band_unit
xb3B6 B bsw3 VSS dco_band_unit
xb3B7 B bsw3 VSS dco_band_unit
xb3C0 C bsw3 VSS dco_band_unit
xb3C1 C bsw3 VSS dco_band_unit
xb3C2 C bsw3 VSS dco_band_unit
xb3C3 C bsw3 VSS dco_band_unit
xb3C4 C bsw3 VSS dco_band_unit
xb3C5 C bsw3 VSS dco_band_unit
xb3C6 C bsw3 VSS dco_band_unit
xb3C7 C bsw3 VSS dco_band_unit
xbi4 VDD VSS BAND4 bsw4 dco_inv
cwb4 bsw4 VSS 26.0f
xb4A0 A bsw4 VSS dco_band_unit
xb4A1 A bsw4 VSS dco_band_unit
xb4A2 A bsw4 VSS dco_band_unit
xb4A3 A bsw4 VSS dco_band_unit
xb4A4 A bsw4 VSS dco_band_unit
xb4A5 A bsw4 VSS dco_band_unit
xb4A6 A bsw4 VSS dco_band_unit
xb4A7 A bsw4 VSS dco_band_unit
xb4A8 A bsw4 VSS dco_band_unit
xb4A9 A bsw4 VSS dco_band_unit
xb4A10 A bsw4 VSS dco_band_unit
xb4A11 A bsw4 VSS dco_band_unit
xb4A12 A bsw4 VSS dco_band_unit
xb4A13 A bsw4 VSS dco_band_unit
xb4A14 A bsw4 VSS dco_band_unit
xb4A15 A bsw4 VSS dco_band_unit
xb4B0 B bsw4 VSS dco_band_unit
xb4B1 B bsw4 VSS dco_band_unit
xb4B2 B bsw4 VSS dco_band_unit
xb4B3 B bsw4 VSS dco_band_unit
xb4B4 B bsw4 VSS dco_band_unit
xb4B5 B bsw4 VSS dco_band_unit
xb4B6 B bsw4 VSS dco_band_unit
xb4B7 B bsw4 VSS dco_band_unit
xb4B8 B bsw4 VSS dco_band_unit
xb4B9 B bsw4 VSS dco_band_unit
xb4B10 B bsw4 VSS dco_band_unit
xb4B11 B bsw4 VSS dco_band_unit
xb4B12 B bsw4 VSS dco_band_unit
xb4B13 B bsw4 VSS dco_band_unit
xb4B14 B bsw4 VSS dco_band_unit
xb4B15 B bsw4 VSS dco_band_unit
xb4C0 C bsw4 VSS dco_band_unit
xb4C1 C bsw4 VSS dco_band_unit
xb4C2 C bsw4 VSS dco_band_unit
xb4C3 C bsw4 VSS dco_band_unit
xb4C4 C bsw4 VSS dco_band_unit
xb4C5 C bsw4 VSS dco_band_unit
xb4C6 C bsw4 VSS dco_band_unit
xb4C7 C bsw4 VSS dco_band_unit
xb4C8 C bsw4 VSS dco_band_unit
xb4C9 C bsw4 VSS dco_band_unit
xb4C10 C bsw4 VSS dco_band_unit
xb4C11 C bsw4 VSS dco_band_unit
xb4C12 C bsw4 VSS dco_band_unit
xb4C13 C bsw4 VSS dco_band_unit
xb4C14 C bsw4 VSS dco_band_unit
xb4C15 C bsw4 VSS dco_band_unit
* fine array: FINE_k high = wide varactor's S/D high (depleted) and narrow one's low = less C = frequency up
xfi0 VDD VSS FINE0 fb0 dco_inv
xft0 VDD VSS fb0 ft0 dco_inv
cwfb0 fb0 VSS 3.0f
cwft0 ft0 VSS 2.5f
xf0A0 A ft0 fb0 VSS dco_fine_unit
xfi1 VDD VSS FINE1 fb1 dco_inv
xft1 VDD VSS fb1 ft1 dco_inv
cwfb1 fb1 VSS 3.5f
cwft1 ft1 VSS 3.0f
xf1B0 B ft1 fb1 VSS dco_fine_unit
xf1C1 C ft1 fb1 VSS dco_fine_unit
xfi2 VDD VSS FINE2 fb2 dco_inv
xft2 VDD VSS fb2 ft2 dco_inv
cwfb2 fb2 VSS 4.5f
cwft2 ft2 VSS 4.0f
xf2A0 A ft2 fb2 VSS dco_fine_unit
xf2B1 B ft2 fb2 VSS dco_fine_unit
xf2C2 C ft2 fb2 VSS dco_fine_unit
xf2A3 A ft2 fb2 VSS dco_fine_unit
xfi3 VDD VSS FINE3 fb3 dco_inv
xft3 VDD VSS fb3 ft3 dco_inv
cwfb3 fb3 VSS 2.5f
cwft3 ft3 VSS 2.5f
XMF3A ft3 A ft3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.454 nf=1 ad=0.4215 as=0.4215 pd=3.487 ps=3.487 nrd=0.1995 nrs=0.1995 ; FINE3 share on A: 8 LSB
xfi4 VDD VSS FINE4 fb4 dco_inv
xft4 VDD VSS fb4 ft4 dco_inv
cwfb4 fb4 VSS 2.5f
cwft4 ft4 VSS 2.5f
XMF4B ft4 B ft4 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1.224 nf=1 ad=0.355 as=0.355 pd=3.028 ps=3.028 nrd=0.2369 nrs=0.2369 ; FINE4 share on B: 16 LSB
xfi5 VDD VSS FINE5 fb5 dco_inv
xft5 VDD VSS fb5 ft5 dco_inv
cwfb5 fb5 VSS 2.5f
cwft5 ft5 VSS 2.5f
XMF5C ft5 C ft5 VSS sky130_fd_pr__nfet_01v8 L=0.6 W=1.095 nf=1 ad=0.3174 as=0.3174 pd=2.769 ps=2.769 nrd=0.2649 nrs=0.2649 ; FINE5 share on C: 32 LSB
xfi6 VDD VSS FINE6 fb6 dco_inv
xft6 VDD VSS fb6 ft6 dco_inv
cwfb6 fb6 VSS 2.5f
cwft6 ft6 VSS 3.5f
XMF6A ft6 A ft6 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1.518 nf=1 ad=0.4404 as=0.4404 pd=3.617 ps=3.617 nrd=0.191 nrs=0.191 ; FINE6 share on A: 21.3 LSB
XMF6B ft6 B ft6 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1.518 nf=1 ad=0.4404 as=0.4404 pd=3.617 ps=3.617 nrd=0.191 nrs=0.191 ; FINE6 share on B: 21.3 LSB
XMF6C ft6 C ft6 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1.518 nf=1 ad=0.4404 as=0.4404 pd=3.617 ps=3.617 nrd=0.191 nrs=0.191 ; FINE6 share on C: 21.3 LSB
xfi7 VDD VSS FINE7 fb7 dco_inv
xft7 VDD VSS fb7 ft7 dco_inv
cwfb7 fb7 VSS 2.5f
cwft7 ft7 VSS 3.5f
XMF7A ft7 A ft7 VSS sky130_fd_pr__nfet_01v8 L=0.6 W=1.355 nf=1 ad=0.3928 as=0.3928 pd=3.289 ps=3.289 nrd=0.2141 nrs=0.2141 ; FINE7 share on A: 42.7 LSB
XMF7B ft7 B ft7 VSS sky130_fd_pr__nfet_01v8 L=0.6 W=1.355 nf=1 ad=0.3928 as=0.3928 pd=3.289 ps=3.289 nrd=0.2141 nrs=0.2141 ; FINE7 share on B: 42.7 LSB
XMF7C ft7 C ft7 VSS sky130_fd_pr__nfet_01v8 L=0.6 W=1.355 nf=1 ad=0.3928 as=0.3928 pd=3.289 ps=3.289 nrd=0.2141 nrs=0.2141 ; FINE7 share on C: 42.7 LSB
xfi8 VDD VSS DITHER fb8 dco_inv
xft8 VDD VSS fb8 ft8 dco_inv
cwfb8 fb8 VSS 3.0f
cwft8 ft8 VSS 2.5f
xf8B0 B ft8 fb8 VSS dco_fine_unit
* phase buffers: per ring node two inverter paths with the same first stage (same threshold on the
* slow ring edge): true = 2 inversions with a heavy first fan-out, complement = 3 lighter inversions;
* the fan-outs are set so both take the same time. Node A's paths also drive the CKV/CKVB stages (x3);
* nodes B and C carry equal dummy loads so every ring node and every first stage sees the same load.
XMa1Ap a1A A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; first stage, true path (threshold = complement's)
XMa1An a1A A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMc1Ap c1A A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; first stage, complement path
XMc1An c1A A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMa2Ap P0 a1A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 ; drives the ~10 fF phase load
XMa2An P0 a1A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMc2Ap c2A c1A VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; sets the complement path's delay equal to the true path's
XMc2An c2A c1A VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMc3Ap P3 c2A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 ; drives the ~10 fF phase load
XMc3An P3 c2A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMk2Ap CKV a1A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 ; CKV: 3x the phase stage for 3x the load
XMk2An CKV a1A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XMkb3Ap CKVB c2A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 ; CKVB: 3x the phase stage for 3x the load
XMkb3An CKVB c2A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
cwa1A a1A VSS 3f
cwc1A c1A VSS 2.5f
cwc2A c2A VSS 3f
XMa1Bp a1B B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; first stage, true path (threshold = complement's)
XMa1Bn a1B B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMc1Bp c1B B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; first stage, complement path
XMc1Bn c1B B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMa2Bp P4 a1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 ; drives the ~10 fF phase load
XMa2Bn P4 a1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMc2Bp c2B c1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; sets the complement path's delay equal to the true path's
XMc2Bn c2B c1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMc3Bp P1 c2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 ; drives the ~10 fF phase load
XMc3Bn P1 c2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMdkBp dkB a1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 ; dummy: node A's CKV load
XMdkBn dkB a1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XMdkbBp dkbB c2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 ; dummy: node A's CKVB load
XMdkbBn dkbB c2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
cwa1B a1B VSS 3f
cwc1B c1B VSS 2.5f
cwc2B c2B VSS 3f
XMa1Cp a1C C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; first stage, true path (threshold = complement's)
XMa1Cn a1C C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMc1Cp c1C C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; first stage, complement path
XMc1Cn c1C C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMa2Cp P2 a1C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 ; drives the ~10 fF phase load
XMa2Cn P2 a1C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMc2Cp c2C c1C VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 ; sets the complement path's delay equal to the true path's
XMc2Cn c2C c1C VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833
XMc3Cp P5 c2C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 ; drives the ~10 fF phase load
XMc3Cn P5 c2C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMdkCp dkC a1C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 ; dummy: node A's CKV load
XMdkCn dkC a1C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XMdkbCp dkbC c2C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 ; dummy: node A's CKVB load
XMdkbCn dkbC c2C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
cwa1C a1C VSS 3f
cwc1C c1C VSS 2.5f
cwc2C c2C VSS 3f
cwCKV CKV VSS 5f
cwCKVB CKVB VSS 5f
.ends dco
