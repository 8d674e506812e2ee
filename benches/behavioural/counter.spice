* ------------------------------------------------------------------------------------------------
* counter.spice
* Counter stand-in: analog count of CKV rises
* ------------------------------------------------------------------------------------------------
* Counts CKV rising edges mod 64, cleared while RST is high, and captures the count on CKR rising
* into RV0..RV5 (LSB first). Same name and ports as blocks/counter.spice.
*
* Every flop is a master-slave pair of nodes that follow their inputs with a time constant, so the
* model places no breakpoints and no events. The nodes hold 1 aF each, which keeps their slow
* tails under the integration tolerances, so they cost no time steps. The count is one node holding
* a whole number of volts, rounded again before every increment, so no error accumulates. It is
* not wrapped at 64, because a wrap would slew it through every value between. Only the captured
* bits are taken mod 64. With 50 ps clock edges RV crosses VDD/2 about 13 ps after CKR does.
.subckt counter VDD VSS CKV CKR RST RV0 RV1 RV2 RV3 RV4 RV5

* clock phases
* The master closes at 0.35 VDD and the slave opens at 0.65 VDD, 50 mV wide, so the two never
* conduct together.
bckl ckl 0 v = 0.5*(1 - tanh((v(CKV,VSS) - {0.35*vdd})/0.05))
bckh ckh 0 v = 0.5*(1 + tanh((v(CKV,VSS) - {0.65*vdd})/0.05))
brl rl 0 v = 0.5*(1 - tanh((v(CKR,VSS) - {0.35*vdd})/0.05))
brh rh 0 v = 0.5*(1 + tanh((v(CKR,VSS) - {0.65*vdd})/0.05))
brst rst_on 0 v = 0.5*(1 + tanh((v(RST,VSS) - {0.5*vdd})/0.05))

* count, 20 ps
bnext 0 next i = 5e-8*v(ckl)*(floor(v(count) + 0.5) + 1 - v(next))
cnext next 0 1e-18
rnext next 0 1e15
bcount 0 count i = 5e-8*((1 - v(rst_on))*v(ckh)*(v(next) - v(count)) - v(rst_on)*v(count))
ccount count 0 1e-18
rcount count 0 1e15
bwhole whole 0 v = floor(v(count) + 0.5)

* capture masters, 20 ps
bm0 0 m0 i = 5e-8*v(rl)*({vdd}*(floor(v(whole)/1) - 2*floor(v(whole)/2)) - v(m0))
bm1 0 m1 i = 5e-8*v(rl)*({vdd}*(floor(v(whole)/2) - 2*floor(v(whole)/4)) - v(m1))
bm2 0 m2 i = 5e-8*v(rl)*({vdd}*(floor(v(whole)/4) - 2*floor(v(whole)/8)) - v(m2))
bm3 0 m3 i = 5e-8*v(rl)*({vdd}*(floor(v(whole)/8) - 2*floor(v(whole)/16)) - v(m3))
bm4 0 m4 i = 5e-8*v(rl)*({vdd}*(floor(v(whole)/16) - 2*floor(v(whole)/32)) - v(m4))
bm5 0 m5 i = 5e-8*v(rl)*({vdd}*(floor(v(whole)/32) - 2*floor(v(whole)/64)) - v(m5))
cm0 m0 0 1e-18
cm1 m1 0 1e-18
cm2 m2 0 1e-18
cm3 m3 0 1e-18
cm4 m4 0 1e-18
cm5 m5 0 1e-18
rm0 m0 0 1e15
rm1 m1 0 1e15
rm2 m2 0 1e15
rm3 m3 0 1e15
rm4 m4 0 1e15
rm5 m5 0 1e15

* capture slaves, 10 ps
bs0 0 s0 i = 1e-7*((1 - v(rst_on))*v(rh)*(v(m0) - v(s0)) - v(rst_on)*v(s0))
bs1 0 s1 i = 1e-7*((1 - v(rst_on))*v(rh)*(v(m1) - v(s1)) - v(rst_on)*v(s1))
bs2 0 s2 i = 1e-7*((1 - v(rst_on))*v(rh)*(v(m2) - v(s2)) - v(rst_on)*v(s2))
bs3 0 s3 i = 1e-7*((1 - v(rst_on))*v(rh)*(v(m3) - v(s3)) - v(rst_on)*v(s3))
bs4 0 s4 i = 1e-7*((1 - v(rst_on))*v(rh)*(v(m4) - v(s4)) - v(rst_on)*v(s4))
bs5 0 s5 i = 1e-7*((1 - v(rst_on))*v(rh)*(v(m5) - v(s5)) - v(rst_on)*v(s5))
cs0 s0 0 1e-18
cs1 s1 0 1e-18
cs2 s2 0 1e-18
cs3 s3 0 1e-18
cs4 s4 0 1e-18
cs5 s5 0 1e-18
rs0 s0 0 1e15
rs1 s1 0 1e15
rs2 s2 0 1e15
rs3 s3 0 1e15
rs4 s4 0 1e15
rs5 s5 0 1e15

* outputs
* Each output is a quintic step of its slave from 10 to 90% of VDD, flat beyond, so it stops
* moving once the slave is near its level.
bx0 x0 0 v = min(max((v(s0)/{vdd} - 0.1)/0.8, 0), 1)
bx1 x1 0 v = min(max((v(s1)/{vdd} - 0.1)/0.8, 0), 1)
bx2 x2 0 v = min(max((v(s2)/{vdd} - 0.1)/0.8, 0), 1)
bx3 x3 0 v = min(max((v(s3)/{vdd} - 0.1)/0.8, 0), 1)
bx4 x4 0 v = min(max((v(s4)/{vdd} - 0.1)/0.8, 0), 1)
bx5 x5 0 v = min(max((v(s5)/{vdd} - 0.1)/0.8, 0), 1)
brv0 RV0 VSS v = {vdd}*v(x0)*v(x0)*v(x0)*(10 - 15*v(x0) + 6*v(x0)*v(x0))
brv1 RV1 VSS v = {vdd}*v(x1)*v(x1)*v(x1)*(10 - 15*v(x1) + 6*v(x1)*v(x1))
brv2 RV2 VSS v = {vdd}*v(x2)*v(x2)*v(x2)*(10 - 15*v(x2) + 6*v(x2)*v(x2))
brv3 RV3 VSS v = {vdd}*v(x3)*v(x3)*v(x3)*(10 - 15*v(x3) + 6*v(x3)*v(x3))
brv4 RV4 VSS v = {vdd}*v(x4)*v(x4)*v(x4)*(10 - 15*v(x4) + 6*v(x4)*v(x4))
brv5 RV5 VSS v = {vdd}*v(x5)*v(x5)*v(x5)*(10 - 15*v(x5) + 6*v(x5)*v(x5))
.ends counter
