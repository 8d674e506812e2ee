predictor bench: BIN across one DCO period, mux vs dummy delay, TDC_EN gating
* Ideal 0.8 GHz ring phases, 30 ps edges, P_k rising at k*T_V/6 + 0.2 ns. FREF (50% duty) runs
* 41.67 ps a cycle slower than 2.5 ns (two DCO periods), so its rising edge steps through one DCO
* period in 30 cycles, 13 ps to 179 ps into each sixth. BIN is read 0.3 ns after each FREFD rising edge
* and again 50 ps before the next one; the expected BIN is the sixth in which FREF rose.
* Then, for each SEL 0..5, the delay P_SEL -> CKVP against FREF -> FREFD; then TDC_EN low.
* CKVD, CKVBD (the retimer's and counter's clocks, pd0 and pd3 buffered) carry their loads: three unit
* clock inputs each (retimer, counter) and 5 fF of wire; printed: their delays from P0 and P3 and the
* buffer's share (pd0 -> CKVD).
.param tv=1.25n tp0=0.2n dl={1.25n/30} tf0=2.713n
VDD VDD 0 {vdd}
VP0 P0 0 PULSE(0 {vdd} {tp0}          30p 30p {tv/2-30p} {tv})
VP1 P1 0 PULSE(0 {vdd} {tp0+tv/6}     30p 30p {tv/2-30p} {tv})
VP2 P2 0 PULSE(0 {vdd} {tp0+2*tv/6}   30p 30p {tv/2-30p} {tv})
VP3 P3 0 PULSE(0 {vdd} {tp0+3*tv/6}   30p 30p {tv/2-30p} {tv})
VP4 P4 0 PULSE(0 {vdd} {tp0+4*tv/6}   30p 30p {tv/2-30p} {tv})
VP5 P5 0 PULSE(0 {vdd} {tp0+5*tv/6}   30p 30p {tv/2-30p} {tv})
VFR FREF 0 PULSE(0 {vdd} {tf0} 30p 30p {1.25n-30p} {2.5n+dl})
VS0 SEL0 0 0
VS1 SEL1 0 0
VS2 SEL2 0 0
VEN TDC_EN 0 {vdd}
XP VDD 0 P0 P1 P2 P3 P4 P5 FREF SEL0 SEL1 SEL2 TDC_EN BIN0 BIN1 BIN2 CKVP FREFD CKVD CKVBD predictor
* load of the retimer and counter on CKVD, CKVBD
XLV CKVD ckvl VDD 0 inv m=3
XLVB CKVBD ckvbl VDD 0 inv m=3
Cckvd CKVD 0 5f
Cckvbd CKVBD 0 5f
* load of the TDC block on CKVP and FREFD: its two m=4 input inverters
XLC CKVP ckl VDD 0 inv m=4
XLF FREFD frl VDD 0 inv m=4
Cckl ckl 0 4f
Cfrl frl 0 4f
* load of the retimer and logic on BIN
CB0 BIN0 0 5f
CB1 BIN1 0 5f
CB2 BIN2 0 5f
.options method=trap
.control
set num_threads=1
let ncyc = 30
let tfp = 2.5n + 1.25n/30
tran 5p 79.1n
let vd = v(vdd)[0]
let vh = vd/2
let nerr = 0
let nunst = 0
let tset = 0
let k = 0
while k < ncyc
  let tfr = 2.713n + k*tfp
  let dpos = 13p + k*1.25n/30
  let expb = floor(dpos/(1.25n/6))
  let ta = tfr + 0.3n
  let tb = tfr + tfp - 50p
  meas tran b0a find v(bin0) at=$&ta
  meas tran b1a find v(bin1) at=$&ta
  meas tran b2a find v(bin2) at=$&ta
  meas tran b0b find v(bin0) at=$&tb
  meas tran b1b find v(bin1) at=$&tb
  meas tran b2b find v(bin2) at=$&tb
  let bina = (b0a > vd/2) + 2*(b1a > vd/2) + 4*(b2a > vd/2)
  let binb = (b0b > vd/2) + 2*(b1b > vd/2) + 4*(b2b > vd/2)
  if bina ne expb
    let nerr = nerr + 1
    echo "pred: position $&dpos expected $&expb read $&bina"
  end
  if binb ne bina
    let nunst = nunst + 1
  end
  let k = k + 1
end
* BIN settling: latest BIN edge after FREFD rises, over the sweep
let bset = 0
let k = 1
while k < ncyc
  let tfr = 2.713n + k*tfp
  let tq0 = tfr - 0.05n
  meas tran tfd when v(frefd)=$&vh rise=1 from=$&tq0
  let tlast = tfd
  let tq1 = tfd + 1n
  let tb0 = -1
  meas tran tb0 when v(bin0)=$&vh cross=1 from=$&tfd to=$&tq1
  if tb0 > tlast
    let tlast = tb0
  end
  let tb1 = -1
  meas tran tb1 when v(bin1)=$&vh cross=1 from=$&tfd to=$&tq1
  if tb1 > tlast
    let tlast = tb1
  end
  let tb2 = -1
  meas tran tb2 when v(bin2)=$&vh cross=1 from=$&tfd to=$&tq1
  if tb2 > tlast
    let tlast = tb2
  end
  if tlast - tfd > bset
    let bset = tlast - tfd
  end
  let k = k + 1
end
* FREF -> FREFD (dummy) and P0 -> CKVP (SEL = 0), rising edges
meas tran tfr0 when v(fref)=$&vh rise=2
meas tran tfd0 when v(frefd)=$&vh rise=2
let d_dummy = tfd0 - tfr0
meas tran tpr when v(p0)=$&vh rise=3
meas tran tck when v(ckvp)=$&vh rise=1 from=$&tpr
let d_mux0 = tck - tpr
meas tran tpr4 when v(p0)=$&vh rise=3
meas tran tpd0 when v(xp.pd0)=$&vh rise=1 from=$&tpr4
let d_repl = tpd0 - tpr4
meas tran tcv when v(ckvd)=$&vh rise=1 from=$&tpr4
meas tran tp3r when v(p3)=$&vh rise=3
meas tran tcvb when v(ckvbd)=$&vh rise=1 from=$&tp3r
let d_ckvd_ps = (tcv - tpr4)*1e12
let d_ckvbd_ps = (tcvb - tp3r)*1e12
let d_ckvd_buf_ps = (tcv - tpd0)*1e12
let bin_errors = nerr
let bin_unstable = nunst
let bin_settle_ps = bset*1e12
let d_dummy_ps = d_dummy*1e12
let d_mux_sel0_ps = d_mux0*1e12
let d_replica_ps = d_repl*1e12
echo "bin_errors = $&bin_errors"
echo "bin_unstable = $&bin_unstable"
echo "bin_settle_ps = $&bin_settle_ps"
echo "d_dummy_ps = $&d_dummy_ps"
echo "d_mux_sel0_ps = $&d_mux_sel0_ps"
echo "d_replica_ps = $&d_replica_ps"
echo "d_ckvd_ps = $&d_ckvd_ps"
echo "d_ckvbd_ps = $&d_ckvbd_ps"
echo "d_ckvd_buf_ps = $&d_ckvd_buf_ps"
* results that outlive this plot go into variables (each tran opens a new plot)
set vdv = "$&vd"
set dd = "$&d_dummy_ps"
set dm0 = "$&d_mux_sel0_ps"
* other SEL values (binary SEL2 SEL1 SEL0): short runs
foreach sv 1 2 3 4 5
  if $sv = 1
    alter VS0 dc = $vdv
  end
  if $sv = 2
    alter VS0 dc = 0
    alter VS1 dc = $vdv
  end
  if $sv = 3
    alter VS0 dc = $vdv
  end
  if $sv = 4
    alter VS0 dc = 0
    alter VS1 dc = 0
    alter VS2 dc = $vdv
  end
  if $sv = 5
    alter VS0 dc = $vdv
  end
  tran 5p 4n
  let vh = v(vdd)[0]/2
  meas tran tps when v(p$sv)=$&vh rise=2
  meas tran tcs when v(ckvp)=$&vh rise=1 from=$&tps
  let dm = (tcs - tps)*1e12
  set dm$sv = "$&dm"
end
let mm = vector(6)
let mm[0] = abs($dm0 - $dd)
let mm[1] = abs($dm1 - $dd)
let mm[2] = abs($dm2 - $dd)
let mm[3] = abs($dm3 - $dd)
let mm[4] = abs($dm4 - $dd)
let mm[5] = abs($dm5 - $dd)
let mux_dummy_mismatch_ps = vecmax(mm)
echo "d_mux_sel_ps: $dm0 $dm1 $dm2 $dm3 $dm4 $dm5"
echo "mux_dummy_mismatch_ps = $&mux_dummy_mismatch_ps"
* TDC_EN low: CKVP must stay low
alter VEN dc = 0
tran 5p 4n
meas tran ckmax max v(ckvp) from=1n to=4n
let ckvp_gated_max_v = ckmax
echo "ckvp_gated_max_v = $&ckvp_gated_max_v"
.endc
.end
