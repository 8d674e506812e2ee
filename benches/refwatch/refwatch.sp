refwatch bench: REF_LOST set time, false sets, stickiness and CLR
* ------------------------------------------------------------------------------------------------
* refwatch.sp
* Reference watchdog timing, stickiness, clear and supply current
* ------------------------------------------------------------------------------------------------
* CKVD: a pulse source with 80 ps edges through 400 ohm (the predictor's m=4 buffer), loaded by the
* counter's and tdcwin's clock inputs. CKR comes from a source through 1 k into an inverter, rising
* dly after a CKVD fall (the retimer's measured lag at each corner) every nck T_V, high for half of
* that: nck is the longer of the two CKR periods that 10 ns of FREF gives at fck.
* Each case runs 24 CKR cycles with CLR high over the first two, stops CKR (low, or high with
* hi = 1) long enough for REF_LOST to set, resumes it for three cycles, raises CLR for two and
* then runs six more. The "@" in each printed name is the corner, filled in by run.sh.
.include ../../build/cells/refwatch.spice
.param fck=0.8e9
.param nck=8
.param hi=0
.param tv={1/fck}
.param tck=80p
.param te=80p
.param tinv=40p
.param tdc=1n
.param dly={vdd < 1.75 ? 340p : (vdd > 1.85 ? 225p : 270p)}
.param per={nck*tv}
.param thi={floor(nck/2)*tv}
.param nres={floor(80/nck + 0.999)}
.param tr0={tdc + 3.5*tv + tck/2 + dly}
.param tstop={tr0 + 23*per + (hi > 0.5 ? thi/2 : (thi + per)/2)}
.param tres={tstop + nres*per}
.param tc1={tr0 + 2*per + 0.3n - tinv}
.param tc2={tr0 + (27 + nres)*per + 0.3n - tinv}
.param tc3={tc2 + 2*per}
.csparam vddc={vdd}

* supplies: the block on its own source
vdd VDD 0 {vdd}
vss VSS 0 0
vddw VDDW 0 {vdd}

* CKVD, real edges through the buffer's output resistance
vck cks 0 pulse(0 {vdd} {tdc} {tck} {tck} {tv/2-tck} {tv})
rck cks CKVD 400
cw_ckvd CKVD 0 5f
xckl1 CKVD nc_ckl1 VDD VSS inv
xckl2 CKVD nc_ckl2 VDD VSS inv

* CKR, inverted at the source, held from tstop to tres
vckp ckp 0 pulse({vdd} 0 {tr0 - tinv - te/2} {te} {te} {thi - te} {per})
bckr ckrs 0 v = (time > {tstop} && time < {tres}) ? {vdd*(1 - hi)} : v(ckp)
rckr ckrs ckri 1k
cckr ckri 0 2f
xckr ckri CKR VDD VSS inv
xckrl CKR nc_ckrl VDD VSS inv
cw_ckr CKR 0 4f

* CLR, a register bit: high from reset to the third CKR, then from tc2 for two CKR cycles
vclr clrs 0 pwl(0 0 {tc1} 0 {tc1 + te} {vdd} {tc2} {vdd} {tc2 + te} 0 {tc3} 0 {tc3 + te} {vdd})
rclr clrs clri 1k
cclr clri 0 2f
xclr clri CLR VDD VSS inv

* block; REF_LOST drives the pad buffer's input, the logic's synchroniser and 5 fF of wire
xdut VDDW VSS CKVD CKR CLR REF_LOST refwatch
xlp REF_LOST nc_lp VDD VSS inv m=4
xls REF_LOST nc_ls VDD VSS inv
cw_lost REF_LOST 0 5f

* probe: the count's stage nodes short of high, about vdd for each stage not cleared
bcnt cdef 0 v = {7*vdd} - v(xdut.s0) - v(xdut.s1) - v(xdut.s2) - v(xdut.s3) - v(xdut.s4)
+ - v(xdut.s5) - v(xdut.s6)
.options method=trap
.control
set num_threads=1
let ftop = 1.38e9
let ntop = 14
let dly = 270e-12
if vddc < 1.75
  let ftop = 1.25e9
  let ntop = 13
  let dly = 340e-12
end
if vddc > 1.85
  let ftop = 1.51e9
  let ntop = 16
  let dly = 225e-12
end
let vh = 0.5*vddc
* cases: frequency, CKR period in T_V, CKR stopping high
let fl = vector(4)*0
let nl = vector(4)*0
let hl = vector(4)*0
let fl[0] = 0.45e9
let nl[0] = 5
let fl[1] = 0.8e9
let nl[1] = 8
let fl[2] = ftop
let nl[2] = ntop
let fl[3] = 0.8e9
let nl[3] = 8
let hl[3] = 1
let nfalse = 0
let nhalf = 0
let sticky = 1
let clear = 1
let wmin = 99
let lagmin = 1
let lagmax = 0
foreach ci 0 1 2 3
  let fv = fl[$ci]
  let nv = nl[$ci]
  let hv = hl[$ci]
  alterparam fck = $&fv
  alterparam nck = $&nv
  alterparam hi = $&hv
  reset
  let tv = 1/fv
  let per = nv*tv
  let thi = floor(nv/2)*tv
  let nres = floor(80/nv + 0.999)
  let tr0 = 1e-9 + 3.5*tv + 40e-12 + dly
  let tc1 = tr0 + 2*per + 0.3e-9 - 40e-12
  let tc2 = tr0 + (27 + nres)*per + 0.3e-9 - 40e-12
  let tc3 = tc2 + 2*per
  let tend = tc3 + 6*per
  let tstep = tv/50
  tran $&tstep $&tend
  let fmhz = floor(fv/1e6 + 0.5)
  let nerr = 0

  * last CKR rise before the stop, and its lag behind the CKVD fall before it
  let tlast = -1
  let tfk = -1
  meas tran tlast when v(CKR)=$&vh rise=24
  let ta = tlast - tv
  meas tran tfk when v(CKVD)=$&vh fall=1 from=$&ta
  if tlast < 0
    echo case $&fmhz MHz: no 24th CKR rise
    let nerr = nerr + 1
  end
  if tfk < 0
    echo case $&fmhz MHz: no CKVD fall before the last CKR rise
    let nerr = nerr + 1
  end
  let lag = (tlast - tfk)/tv
  if lag < lagmin
    let lagmin = lag
  end
  if lag > lagmax
    let lagmax = lag
  end

  * every clear of the normal cycles leaves the count at zero before the next CKVD rise
  let k = 1
  while k < 25
    let tq = -1
    let dq = 99
    meas tran tq when v(xdut.rst)=$&vh fall=$&k
    let tb = tq + 0.2*tv
    meas tran dq max v(cdef) from=$&tq to=$&tb
    if dq > 0.3*vddc
      echo case $&fmhz MHz: clear $&k left $&dq V of stage nodes low
      let nhalf = nhalf + 1
    end
    let k = k + 1
  end

  * false sets: REF_LOST rises from the end of CLR to one CKR period after the last rise
  let ta = tc1 + 1e-9
  let tb = tlast + per
  let nf = 0
  let k = 1
  while k < 4
    let tx = -1
    meas tran tx when v(REF_LOST)=$&vh rise=$&k from=$&ta to=$&tb
    if tx > 0
      let nf = k
    end
    let k = k + 1
  end
  let nfalse = nfalse + nf

  * set time from the last CKR rise
  let tset = -1
  meas tran tset when v(REF_LOST)=$&vh rise=1 from=$&tb
  if tset < 0
    echo case $&fmhz MHz: REF_LOST never set
    let nerr = nerr + 1
    let stv = 0
  else
    let stv = (tset - tlast)/tv
  end
  if hv > 0.5
    echo set_tv_high_@_$&fmhz = $&stv
  else
    echo set_tv_@_$&fmhz = $&stv
  end

  * clear pulse width at the last CKR rise
  let tw1 = -1
  let tw2 = -1
  let ta = tlast - per/2
  meas tran tw1 when v(xdut.rst)=$&vh rise=1 from=$&ta
  meas tran tw2 when v(xdut.rst)=$&vh fall=1 from=$&tw1
  let wv = (tw2 - tw1)/tv
  if tw1 < 0
    let wv = 0
  end
  if tw2 < 0
    let wv = 0
  end
  if wv < wmin
    let wmin = wv
  end

  * sticky: high from its rise through the resumed CKR cycles to CLR
  let ta = tset + 1e-9
  let lmin = 0
  meas tran lmin min v(REF_LOST) from=$&ta to=$&tc2
  let ncr = -1
  if lmin < 0.8*vddc
    echo case $&fmhz MHz: REF_LOST fell to $&lmin V before CLR
    let sticky = 0
  end
  let tb = tc2 - per/2
  meas tran ncr when v(CKR)=$&vh rise=1 from=$&tb
  if ncr < 0
    echo case $&fmhz MHz: CKR did not resume
    let sticky = 0
  end

  * clear: low from CLR to the end, CKR running
  let ta = tc2 + 1e-9
  let lmax = 99
  meas tran lmax max v(REF_LOST) from=$&ta to=$&tend
  if lmax > 0.2*vddc
    echo case $&fmhz MHz: REF_LOST up to $&lmax V after CLR
    let clear = 0
  end
  if nerr > 0
    let sticky = 0
    let clear = 0
  end

  * supply at 0.8 GHz with CKR running
  if $ci = 1
    let ta = tc1 + 2*per
    let iw = 1
    meas tran iw avg i(vddw) from=$&ta to=$&tlast
    let current_ua = -iw*1e6
    let power_uw = -iw*vddc*1e6
    echo current_ua_@ = $&current_ua
    echo power_uw_@ = $&power_uw
  end
end
echo false_sets_@ = $&nfalse
echo half_clears_@ = $&nhalf
echo sticky_@ = $&sticky
echo clear_@ = $&clear
echo clear_width_min_tv_@ = $&wmin
echo ckr_lag_min_tv_@ = $&lagmin
echo ckr_lag_max_tv_@ = $&lagmax
.endc
.end
