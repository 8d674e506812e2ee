bias bench: start-up from EN, settling, power and the tail currents it sets
* blocks/bias.spice loaded by the ring's six tails (their gates are the bias's load; drains held at
* mid-rail-ish virtual supplies: N drain 0.3 V, P drain VDD-0.3 V, as in the running ring).
.include ../../blocks/bias.spice
vdd VDD 0 {vdd}
vddt VDDT 0 {vdd}
ven EN 0 pwl 0 0 20n 0 20.1n {vdd}
xbias VDD 0 EN VBN VBP bias
vdn dn 0 0.3
vdp dp 0 {vdd-0.3}
xtn1 dn VBN 0 0 sky130_fd_pr__nfet_01v8 L=1 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.01 nrs=0.01
xtn2 dn VBN 0 0 sky130_fd_pr__nfet_01v8 L=1 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.01 nrs=0.01
xtn3 dn VBN 0 0 sky130_fd_pr__nfet_01v8 L=1 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.01 nrs=0.01
xtp1 dp VBP VDDT VDDT sky130_fd_pr__pfet_01v8 L=1 W=56 nf=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 nrd=0.005 nrs=0.005
xtp2 dp VBP VDDT VDDT sky130_fd_pr__pfet_01v8 L=1 W=56 nf=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 nrd=0.005 nrs=0.005
xtp3 dp VBP VDDT VDDT sky130_fd_pr__pfet_01v8 L=1 W=56 nf=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 nrd=0.005 nrs=0.005
.options method=trap
.tran 1n 1.02u
.control
set num_threads=1
run
meas tran vbn_v find v(VBN) at=1u
meas tran vbp_v find v(VBP) at=1u
meas tran vbn_off find v(VBN) at=19n
meas tran idd avg i(vdd) from=0.9u to=1u
meas tran itn avg i(vdn) from=0.9u to=1u
meas tran itp avg i(vdp) from=0.9u to=1u
* settled: VBN's last crossing of 99% of its final value and VBP's of final + 10 mV, counted from EN;
* the overshoot of each (peak beyond final) is printed too, so a ringing bias cannot pass unseen
let lo = vbn_v*0.99
let hip = vbp_v + 0.01
meas tran tlo when v(VBN)=$&lo cross=last
meas tran tphi when v(VBP)=$&hip cross=last
meas tran vbn_pk max v(VBN) from=20n to=1u
meas tran vbp_lo min v(VBP) from=20n to=1u
let settle_us = (tlo - 20.1n)*1e6
let settle_vbp_us = (tphi - 20.1n)*1e6
let vbn_overshoot_mv = (vbn_pk - vbn_v)*1e3
let vbp_overshoot_mv = (vbp_v - vbp_lo)*1e3
meas tran vdv find v(VDD) at=1n
let bias_power_mw = -idd*vdv*1e3
let tail_n_ua = abs(itn)/3*1e6
let tail_p_ua = abs(itp)/3*1e6
let tail_ratio = tail_p_ua/tail_n_ua
print vbn_v vbp_v vbn_off settle_us settle_vbp_us vbn_overshoot_mv vbp_overshoot_mv bias_power_mw tail_n_ua tail_p_ua tail_ratio
.endc
.end
