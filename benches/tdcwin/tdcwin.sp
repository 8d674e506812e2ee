tdcwin bench: TDC window opening against FREFD, FREF slid across one DCO period
* ------------------------------------------------------------------------------------------------
* tdcwin.sp
* TDC window timing, count, FORCE and supply current
* ------------------------------------------------------------------------------------------------
* CKVD and CKVBD: pulse sources with 80 ps edges through 400 ohm (the predictor's m=4 buffer).
* CKR is made as the retimer makes it. FREFD has period fcw T_V + T_V/np, so the sampler's view of
* FREF (fdd = FREFD + tfr) steps through np positions of one DCO period. fdd is sampled on the CKVD
* rise (path R, bins 2 and 3) or fall (path F, other bins), passed on at the next CKVD fall and
* through the NAND-NAND mux; the bin is ideal, valid tbin after FREFD. The window is judged against
* FREFD, the FREF edge as the TDC and the retimer see it; the expected edge is FREFD k + fcw T_V.
* tfr is the frame bench's 285 ps at tt, kept at every corner. The positions lie T_V/(2 np) from the
* bin borders, so the printed extremes fall short of the true ones by T_V/24.
* At the band ends FREF runs at f/fcw, so its edges stay fcw T_V apart.
* FORCE rises after the judged cycles and must hold TDC_EN high to the end.
.include ../../blocks/tdcwin.spice
.param fck=0.8e9
.param fcw=8
.param np=12
.param tv={1/fck}
.param tck=80p
.param trf=50p
.param tdc=1n
.param tbin=0.3n
.param tfr=285p
.param per={fcw*tv + tv/np}
.param tdf={tdc + tck/2 - trf/2 + (2 + 0.5/np)*tv - tfr}
.param tforce={tdf + (np + 3)*per}
.param win={fcw - 3}
.csparam vddc={vdd}

* supplies: the block on its own source
vdd VDD 0 {vdd}
vss VSS 0 0
vddw VDDW 0 {vdd}

* clocks, real edges through the buffer's output resistance
vck cks 0 pulse(0 {vdd} {tdc} {tck} {tck} {tv/2-tck} {tv})
vckb ckbs 0 pulse({vdd} 0 {tdc} {tck} {tck} {tv/2-tck} {tv})
rck cks CKVD 400
rckb ckbs CKVBD 400
cw_ckvd CKVD 0 5f
cw_ckvbd CKVBD 0 5f
* the counter's and ref_watch's clock inputs
xckl1 CKVD nc_ckl1 VDD VSS inv
xckl2 CKVD nc_ckl2 VDD VSS inv

* FREFD, the sampler's view of it, and the ideal bin
vfr FREFD 0 pulse(0 {vdd} {tdf} {trf} {trf} {per/2-trf} {per})
vfd fdd 0 pulse(0 {vdd} {tdf + tfr} {trf} {trf} {per/2-trf} {per})
cw_frefd FREFD 0 3f
bbin binv 0 v = floor(6*((0.5/np + floor((time - tdf - tbin)/per)/np)
+ - floor(0.5/np + floor((time - tdf - tbin)/per)/np)))
bsel sels 0 v = (v(binv) > 1.5 && v(binv) < 3.5) ? vdd : 0
bselb selbs 0 v = (v(binv) > 1.5 && v(binv) < 3.5) ? 0 : vdd
rsel sels sel 1k
rselb selbs selb 1k
csel sel 0 20f
cselb selb 0 20f

* CKR as in the retimer: first sample on the edge the bin picks, second on the next CKVD fall;
* each flop has its own clock inverter, as the retimer's C2MOS flops do
.subckt ckrff D C Q VDD VSS
xi C cb VDD VSS inv
xm D C cb mb VDD VSS win_latch
xs mb cb C Q VDD VSS win_latch
.ends ckrff
xq1 fdd CKVD q1 VDD VSS ckrff
xp1 fdd CKVBD p1 VDD VSS ckrff
xqr q1 CKVBD ckr_r VDD VSS ckrff
xpf p1 CKVBD ckr_f VDD VSS ckrff
xmr sel ckr_r mr VDD VSS nand2
xmf selb ckr_f mf VDD VSS nand2
xmo mr mf CKR VDD VSS nand2
* CKR loads: counter, ref_watch, wire
xckr1 CKR nc_ckr1 VDD VSS inv
xckr2 CKR nc_ckr2 VDD VSS inv
cw_ckr CKR 0 4f

* window code and FORCE
vw0 WIN0 0 {vdd*(win - 2*floor(win/2))}
vw1 WIN1 0 {vdd*(floor(win/2) - 2*floor(win/4))}
vw2 WIN2 0 {vdd*floor(win/4)}
vfo FORCE 0 pwl(0 0 {tforce} 0 {tforce + 50p} {vdd})

* block; TDC_EN drives the predictor's mux gate (one NAND2 input) and 2 fF of wire
xdut VDDW VSS CKVD CKR WIN0 WIN1 WIN2 FORCE TDC_EN tdcwin
xen TDC_EN VDD nc_en VDD VSS nand2
cw_en TDC_EN 0 2f
.options method=trap
.control
set num_threads=1
let ftop = 1.38e9
if vddc < 1.75
  let ftop = 1.25e9
end
if vddc > 1.85
  let ftop = 1.51e9
end
let vh = 0.5*vddc
* cases: frequency and FCW; the first three are the bands in use, then the band ends and the top code
let fl = vector(10)
let nl = vector(10)
let fl[0] = 0.6e9
let nl[0] = 6
let fl[1] = 0.7e9
let nl[1] = 7
let fl[2] = 0.8e9
let nl[2] = 8
let fl[3] = 0.45e9
let nl[3] = 6
let fl[4] = 0.45e9
let nl[4] = 7
let fl[5] = 0.45e9
let nl[5] = 8
let fl[6] = 1.2e9
let nl[6] = 6
let fl[7] = 1.2e9
let nl[7] = 7
let fl[8] = 1.2e9
let nl[8] = 8
let fl[9] = ftop
let nl[9] = 8
let np = 12
let omin = 99
let omax = -99
let xmin = 99
let xmax = -99
let cmax = 0
let toterr = 0
foreach ci 0 1 2 3 4 5 6 7 8 9
  let fv = fl[$ci]
  let nv = nl[$ci]
  alterparam fck = $&fv
  alterparam fcw = $&nv
  reset
  let tv = 1/fv
  let win = nv - 3
  let per = nv*tv + tv/np
  let tck = 80e-12
  let trf = 50e-12
  let tdf = 1e-9 + tck/2 - trf/2 + (2 + 0.5/np)*tv - 285e-12
  let tforce = tdf + (np + 3)*per
  let tstep = tv/50
  let tstop = tforce + 3*per
  tran $&tstep $&tstop
  let nerr = 0
  let lmin = 99
  let lmax = -99
  let clmax = 0
  let gmin = 99
  let gmax = -99
  let topen = 0
  * cycle k: CKR k after FREFD k opens the window for FREFD k + 1; cycles 0 and 1 not judged
  let k = 1
  while k < np + 2
    let tf = tdf + trf/2 + k*per
    let tr = 0
    meas tran tr when v(CKR)=$&vh rise=1 from=$&tf
    if k > 1
      * the window opened in cycle k - 1 stays open to CKR k and closes after it
      let tcl = 0
      meas tran tcl when v(TDC_EN)=$&vh fall=1 from=$&topen
      if tcl < tr
        echo cycle $&k: TDC_EN closed before CKR
        let nerr = nerr + 1
      end
      let cl = (tcl - tr)/tv
      if cl > clmax
        let clmax = cl
      end
    end
    let tc = 0
    let to = 0
    let te = 0
    meas tran tc when v(TDC_EN)=$&vh fall=1 from=$&tr
    meas tran to when v(TDC_EN)=$&vh rise=1 from=$&tc
    meas tran te when v(CKVD)=$&vh rise=$&win from=$&tr
    let lead = (tf + nv*tv - to)/tv
    * the window must open on the CKVD fall after rise WIN
    let dl = (to - te)/tv
    if dl < 0.5
      echo cycle $&k: opened $&dl T_V after CKVD rise $&win from CKR
      let nerr = nerr + 1
    end
    if dl > 1
      echo cycle $&k: opened $&dl T_V after CKVD rise $&win from CKR
      let nerr = nerr + 1
    end
    let lag = (tr - tf)/tv
    if lag < gmin
      let gmin = lag
    end
    if lag > gmax
      let gmax = lag
    end
    if k > 1
      if lead < lmin
        let lmin = lead
      end
      if lead > lmax
        let lmax = lead
      end
    end
    let topen = to
    let k = k + 1
  end
  * FORCE: TDC_EN high from one period after FORCE to the end
  let t1 = tforce + tv
  let fmin = 0
  meas tran fmin min v(TDC_EN) from=$&t1 to=$&tstop
  if fmin < 0.9*vddc
    echo FORCE did not hold TDC_EN: min $&fmin V
    let nerr = nerr + 1
  end
  let fmhz = floor(fv/1e6 + 0.5)
  echo case $&fmhz MHz FCW $&nv: open_min_tv = $&lmin open_max_tv = $&lmax close_after_ckr_max_tv = $&clmax ckr_lag_tv = $&gmin .. $&gmax errors = $&nerr
  if $ci < 3
    if lmin < omin
      let omin = lmin
    end
    if lmax > omax
      let omax = lmax
    end
  else
    if lmin < xmin
      let xmin = lmin
    end
    if lmax > xmax
      let xmax = lmax
    end
  end
  if clmax > cmax
    let cmax = clmax
  end
  let toterr = toterr + nerr
  if $ci = 2
    let t1 = tdf + 2*per
    let t2 = tdf + (np + 2)*per
    let iw = 0
    meas tran iw avg i(vddw) from=$&t1 to=$&t2
    let tdcwin_current_ua = -iw*1e6
    let tdcwin_power_uw = -iw*vddc*1e6
    echo tdcwin_current_ua = $&tdcwin_current_ua
    echo tdcwin_power_uw = $&tdcwin_power_uw
  end
end
echo open_min_tv = $&omin
echo open_max_tv = $&omax
echo open_min_tv_ends = $&xmin
echo open_max_tv_ends = $&xmax
echo close_after_ckr_max_tv = $&cmax
echo tdcwin_errors = $&toterr
.endc
.end
