predictor bench: BIN across the DCO period, frame against the TDC input, gating, supply current
* ==================================================================================================
* pred_sweep.spice
* Predictor BIN sweep, frame check and supply current
* ==================================================================================================
* Ideal ring phases with 30 ps edges, P_k rising at tp0 + k*tv/6. CKVP drives a copy of the TDC's
* input (tdc_split, stages 0 and 1, the front end of flop FA_0 with its latch load) and FREFD a copy
* of the TDC's clock tree, so the bench sees FREF as the TDC does. The TDC frame is where the copy
* of FA_0 flips as FREF steps across P0's rise. The BIN sweeps place FREF 13 ps after and 13 ps
* before every sixth boundary of that frame.
.param tv=1.25n tp0=0.2n tf0=2.713n tfp={2*tv+tv/30} tfh={tv} enlo=1 ten=0 tenw=1n tenp=1

VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
VP0 P0 0 PULSE(0 {vdd} {tp0}          30p 30p {tv/2-30p} {tv})
VP1 P1 0 PULSE(0 {vdd} {tp0+tv/6}     30p 30p {tv/2-30p} {tv})
VP2 P2 0 PULSE(0 {vdd} {tp0+2*tv/6}   30p 30p {tv/2-30p} {tv})
VP3 P3 0 PULSE(0 {vdd} {tp0+3*tv/6}   30p 30p {tv/2-30p} {tv})
VP4 P4 0 PULSE(0 {vdd} {tp0+4*tv/6}   30p 30p {tv/2-30p} {tv})
VP5 P5 0 PULSE(0 {vdd} {tp0+5*tv/6}   30p 30p {tv/2-30p} {tv})
VFR FREF 0 PULSE(0 {vdd} {tf0} 30p 30p {tfh-30p} {tfp})
VS0 SEL0 0 0
VS1 SEL1 0 0
VS2 SEL2 0 0
VEN TDC_EN 0 PULSE({enlo*vdd} {vdd} {ten} 30p 30p {tenw} {tenp})

XP VDDP 0 P0 P1 P2 P3 P4 P5 FREF SEL0 SEL1 SEL2 TDC_EN BIN0 BIN1 BIN2 CKVP FREFD CKVD CKVBD predictor

* retimer and counter clocks on CKVD, CKVBD
XLV CKVD ckvl VDD 0 inv m=3
XLVB CKVBD ckvbl VDD 0 inv m=3
Cckvd CKVD 0 5f
Cckvbd CKVBD 0 5f

* copy of the TDC input on CKVP
Cckvp CKVP 0 3f
XT CKVP da db VDD 0 tdc_split
Ctda da 0 3.7f
Ctdb db 0 3.7f
XTA da a0 VDD 0 tdc_stage
XTB db b0 VDD 0 tdc_stage
XTA1 a0 a1 VDD 0 tdc_stage
XTB1 b0 b1 VDD 0 tdc_stage
Cta0 a0 0 4.7f
Ctb0 b0 0 4.7f
Cta1 a1 0 17f
Ctb1 b1 0 17f
XFA0 a0 b0 ck fa0 fa0b VDD 0 pred_sense
XFAL fa0 nc_fal VDD 0 inv
XFALB fa0b nc_falb VDD 0 inv

* copy of the TDC clock tree on FREFD
XC0 FREFD ckn VDD 0 inv m=4
XCD FREFD nc_cd VDD 0 inv m=2
XC1 ckn ck VDD 0 inv m=16
Cck ck 0 280f

* retimer and logic on BIN
CB0 BIN0 0 5f
CB1 BIN1 0 5f
CB2 BIN2 0 5f

.options method=trap
.control
set num_threads=1
let ncyc = 30

* frame: SEL 0, sampler crossing and clock against the TDC copy's
tran 5p 8n
let vh = v(vdd)[0]/2
meas tran tpr when v(p0)=$&vh rise=3
meas tran tfr when v(fref)=$&vh rise=1
meas tran tks when v(xp.cks)=$&vh rise=1 from=$&tfr
meas tran tkt when v(ck)=$&vh rise=1 from=$&tfr
meas tran tfd when v(frefd)=$&vh rise=1 from=$&tfr
let xr = v(xp.pd0) - v(xp.pd3)
let xt = v(a0) - v(b0)
meas tran txr when xr=0 rise=1 from=$&tpr
meas tran txt when xt=0 rise=1 from=$&tpr
meas tran txrf when xr=0 fall=1 from=$&tpr
meas tran txtf when xt=0 fall=1 from=$&tpr
meas tran tcv when v(ckvd)=$&vh rise=1 from=$&tpr
meas tran tck when v(ckvp)=$&vh rise=1 from=$&tpr
let d_dummy_ps = (tfd - tfr)*1e12
let d_mux_sel0_ps = (tck - tpr)*1e12
let d_replica_ps = (txr - tpr)*1e12
let d_tdc_input_ps = (txt - tpr)*1e12
let d_ckvd_ps = (tcv - tpr)*1e12
let shift = (txt - tpr) - (tkt - tfr)
echo "d_dummy_ps = $&d_dummy_ps"
echo "d_mux_sel0_ps = $&d_mux_sel0_ps"
echo "d_replica_ps = $&d_replica_ps"
echo "d_tdc_input_ps = $&d_tdc_input_ps"
echo "d_ckvd_ps = $&d_ckvd_ps"
set shiftv = "$&shift"
set dd = "$&d_dummy_ps"
set dm0 = "$&d_mux_sel0_ps"
let shiftf = (txtf - tpr) - (tkt - tfr)
set shiftfv = "$&shiftf"

* decision boundaries of the sampler (s0) and of the TDC copy (FA_0): FREF steps 3 ps a DCO
* cycle across P0's rise, then across its fall
set edge = 1
set tdcrise = "$&shift"
foreach sh $shiftv $shiftfv
  let tf0x = 0.2n + 2*1.25n + $sh - 100p
  alterparam tf0 = $&tf0x
  alterparam tfp = 1.253n
  alterparam tfh = 0.6n
  reset
  tran 5p 60n
  let tf0x = 0.2n + 2*1.25n + $sh - 100p
  let vh = v(vdd)[0]/2
  let ks = -1
  let kt = -1
  let k = 0
  while k < 45
    let tq = tf0x + k*1.253n
    meas tran tfd when v(frefd)=$&vh rise=1 from=$&tq
    let ta = tfd + 0.5n
    meas tran sa find v(xp.q0) at=$&ta
    meas tran fa find v(fa0) at=$&ta
    let sd = (sa gt vh)
    let fd = (fa gt vh)
    if k = 0
      let s_first = sd
      let f_first = fd
    end
    if ks < 0
      if sd ne s_first
        let ks = k
      end
    end
    if kt < 0
      if fd ne f_first
        let kt = k
      end
    end
    let k = k + 1
  end
  let frame_ps = (ks - kt)*3
  let tdc_edge = $sh - 100p + kt*3p
  if ks < 0
    echo "pred: no boundary in scan $edge"
  end
  if kt < 0
    echo "pred: no boundary in scan $edge"
  end
  if $edge = 1
    echo "frame_rise_ps = $&frame_ps"
    set tdcrise = "$&tdc_edge"
  else
    echo "frame_fall_ps = $&frame_ps"
  end
  set edge = 2
end

* BIN sweep at 0.8 and 0.6 GHz, FREF 13 ps after and 13 ps before each boundary
foreach tvv 1.25e-9 1.6667e-9
  foreach off 13e-12 -13e-12
    let tvx = $tvv
    let tf0x = 0.2n + 2*tvx + $tdcrise + $off
    let tfpx = 2*tvx + tvx/30
    let tstop = tf0x + 30*tfpx + 0.2n
    alterparam tv = $&tvx
    alterparam tf0 = $&tf0x
    alterparam tfp = $&tfpx
    alterparam tfh = $&tvx
    reset
    tran 5p $&tstop
    let tvx = $tvv
    let tf0x = 0.2n + 2*tvx + $tdcrise + $off
    let tfpx = 2*tvx + tvx/30
    let ncyc = 30
    let vh = v(vdd)[0]/2
    let nerr = 0
    let nunst = 0
    let bset = 0
    let k = 0
    while k < ncyc
      let tq = tf0x + k*tfpx
      let dpos = $off + k*tvx/30
      let expb = floor(dpos/(tvx/6))
      if expb < 0
        let expb = expb + 6
      end
      meas tran tfd when v(frefd)=$&vh rise=1 from=$&tq
      let ta = tfd + 0.6n
      let tb = tfd + tvx - 0.05n
      meas tran b0a find v(bin0) at=$&ta
      meas tran b1a find v(bin1) at=$&ta
      meas tran b2a find v(bin2) at=$&ta
      meas tran b0b find v(bin0) at=$&tb
      meas tran b1b find v(bin1) at=$&tb
      meas tran b2b find v(bin2) at=$&tb
      let bina = (b0a gt vh) + 2*(b1a gt vh) + 4*(b2a gt vh)
      let binb = (b0b gt vh) + 2*(b1b gt vh) + 4*(b2b gt vh)
      if bina ne expb
        let nerr = nerr + 1
        echo "pred: tv $&tvx position $&dpos expected $&expb read $&bina"
      end
      if binb ne bina
        let nunst = nunst + 1
      end
      let tend = tfd + 0.6n
      let tlast = tfd
      let tx = tfd
      meas tran tx when v(bin0)=$&vh cross=last from=$&tfd to=$&tend
      if tx gt tlast
        let tlast = tx
      end
      let tx = tfd
      meas tran tx when v(bin1)=$&vh cross=last from=$&tfd to=$&tend
      if tx gt tlast
        let tlast = tx
      end
      let tx = tfd
      meas tran tx when v(bin2)=$&vh cross=last from=$&tfd to=$&tend
      if tx gt tlast
        let tlast = tx
      end
      if tlast - tfd gt bset
        let bset = tlast - tfd
      end
      let k = k + 1
    end
    let fghz = 1e-9/tvx
    let offps = $off*1e12
    let bin_errors = nerr
    let bin_unstable = nunst
    let bin_settle_ps = bset*1e12
    echo "sweep at $&fghz GHz, FREF $&offps ps from the boundaries"
    echo "bin_errors = $&bin_errors"
    echo "bin_unstable = $&bin_unstable"
    echo "bin_settle_ps = $&bin_settle_ps"
  end
end

* SEL 1..5: P_SEL to CKVP
alterparam tv = 1.25e-9
alterparam tf0 = 2.713e-9
alterparam tfp = 2.5417e-9
alterparam tfh = 1.25e-9
reset
set vdv = 1.8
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
let mm[0] = abs($dm0 - $dm0)
let mm[1] = abs($dm1 - $dm0)
let mm[2] = abs($dm2 - $dm0)
let mm[3] = abs($dm3 - $dm0)
let mm[4] = abs($dm4 - $dm0)
let mm[5] = abs($dm5 - $dm0)
let sel_spread_ps = vecmax(mm)
echo "d_mux_sel_ps: $dm0 $dm1 $dm2 $dm3 $dm4 $dm5"
echo "sel_spread_ps = $&sel_spread_ps"

* supply current at 0.8 GHz: FREF at 100 MHz in mid-sixth 3, TDC_EN open 2 T_V before it for 4 T_V
alter VS0 dc = 0
alter VS2 dc = 0
let tf0x = 0.2n + 2*1.25n + $tdcrise + 3.5*1.25n/6
alterparam tfp = 10n
alterparam tfh = 5n
alterparam enlo = 0
alterparam tf0 = $&tf0x
let tenx = tf0x - 2.5n
alterparam ten = $&tenx
alterparam tenw = 5n
alterparam tenp = 10n
reset
tran 5p 23n
let tf0x = 0.2n + 2*1.25n + $tdcrise + 3.5*1.25n/6
let vh = v(vdd)[0]/2
let tq = tf0x + 10n
meas tran tfd when v(frefd)=$&vh rise=1 from=$&tq
let ta = tfd + 0.6n
meas tran b0w find v(bin0) at=$&ta
meas tran b1w find v(bin1) at=$&ta
meas tran b2w find v(bin2) at=$&ta
let bin_window = (b0w gt vh) + 2*(b1w gt vh) + 4*(b2w gt vh)
let tp1 = tf0x + 3n
let tp2 = tf0x + 13n
let tg1 = tf0x + 3.5n
let tg2 = tf0x + 7.4n
meas tran iavg avg i(vddp) from=$&tp1 to=$&tp2
meas tran ckmax max v(ckvp) from=$&tg1 to=$&tg2
let idd_ua = -iavg*1e6
let ckvp_gated_max_v = ckmax
echo "bin_window = $&bin_window"
echo "idd_ua = $&idd_ua"
echo "ckvp_gated_max_v = $&ckvp_gated_max_v"
.endc
.end
