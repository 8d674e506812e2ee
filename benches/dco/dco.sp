dco bench: band and fine sweep of the ring DCO driving its real next stages
* =====================================================================================================
* dco.sp
* DCO tuning curves, gain and power in real loads
* =====================================================================================================
.include ../../blocks/bias.spice
.include ../../blocks/dco.spice
.include ../../blocks/predictor.spice
.include ../../blocks/div2.spice
.include ../../blocks/outbuf.spice

.param band=0 fine=0 hold=1 vbn_hold=0 vbp_hold={vdd}

* ---------------------------------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------------------------------
* The DCO has its own source so that its power can be read alone.
vddd VDD 0 {vdd}
vddb VDDB 0 {vdd}
vddl VDDL 0 {vdd}
vddo VDDO 0 {vdd}

* ---------------------------------------------------------------------------------------------------
* Bias and DCO
* ---------------------------------------------------------------------------------------------------
xbias VDDB 0 VDDB VBN VBP bias
xdco VDD 0 VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 DITHER
+ P0 P1 P2 P3 P4 P5 CKV CKVB dco

* Hold VBN and VBP at their own operating point while the ring starts from .ic, then release them
* over five decades of conductance. The start moves the ring's tail nodes, and the tails' gate
* capacitance would couple that step into the bias, which then takes ~100 ns to recover. The
* operating point is the settled mean, and the slow release keeps the 18 mV ripple centred on it.
vhn hn 0 {vbn_hold}
vhp hp 0 {vbp_hold}
vhold hctl 0 pwl(0 {0.1*hold} 2n {0.1*hold} 2.9n {0.01*hold} 3.8n {1e-3*hold} 4.7n {1e-4*hold}
+ 5.6n {1e-5*hold} 6.5n {1e-6*hold} 7n 0)
bhn VBN hn i=v(VBN,hn)*v(hctl)
bhp VBP hp i=v(VBP,hp)*v(hctl)

* codes
vb0 BAND0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
vb1 BAND1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 BAND2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb3 BAND3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vb4 BAND4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vf0 FINE0 0 {vdd*(floor(fine/1) - 2*floor(fine/2))}
vf1 FINE1 0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
vf2 FINE2 0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
vf3 FINE3 0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
vf4 FINE4 0 {vdd*(floor(fine/16) - 2*floor(fine/32))}
vf5 FINE5 0 {vdd*(floor(fine/32) - 2*floor(fine/64))}
vf6 FINE6 0 {vdd*(floor(fine/64) - 2*floor(fine/128))}
vf7 FINE7 0 {vdd*(floor(fine/128) - 2*floor(fine/256))}
vdi DITHER 0 0

* ---------------------------------------------------------------------------------------------------
* Next stages, as in the top
* ---------------------------------------------------------------------------------------------------
* predictor: P0 selected, TDC_EN on as during the band search
vfref fref_s 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rfref fref_s FREF 100                       ; pad buffer's output resistance
xpred VDDL 0 P0 P1 P2 P3 P4 P5 FREF 0 0 0 VDDL BIN0 BIN1 BIN2 CKVP FREFD CKVD CKVBD predictor
cckvp CKVP 0 15f                            ; TDC input inverter (m=4) and wire
cfrefd FREFD 0 60f                          ; 36 TDC flop clocks and the retimer
cckvd CKVD 0 20f                            ; counter and retimer clocks
cckvbd CKVBD 0 10f                          ; retimer clock
cbin0 BIN0 0 5f
cbin1 BIN1 0 5f
cbin2 BIN2 0 5f
cw_ckv CKV 0 5f                             ; top-level wire
cw_ckvb CKVB 0 5f

* divider and output buffers
xdiv VDDL 0 CKV CKVB I Q IB QB div2
xobi VDDO 0 I OI outbuf
xobq VDDO 0 Q OQ outbuf
xobib VDDO 0 IB OIB outbuf
xobqb VDDO 0 QB OQB outbuf
cli OI 0 100f
clq OQ 0 100f
clib OIB 0 100f
clqb OQB 0 100f

* The ring and the divider have metastable DC points: start both in a state of their cycle.
.ic v(xdco.A)=0 v(xdco.B)={vdd}
.ic v(I)=0 v(IB)={vdd} v(Q)=0 v(QB)={vdd}
.options method=trap

.control
set num_threads=1

* ---------------------------------------------------------------------------------------------------
* Bias operating point for the hold
* ---------------------------------------------------------------------------------------------------
* Scalars live in shell variables and results in the plot "store", because every tran makes its own
* plot current. Each tran plot is destroyed once measured.
alterparam hold=0
reset
op
let vh = v(VDD)/2
set vh = $&vh
let pw = v(VDD)*1e3
set pw = $&pw
let vbn0 = v(VBN)
let vbp0 = v(VBP)
set vbn0 = $&vbn0
set vbp0 = $&vbp0
destroy all
alterparam vbn_hold=$vbn0
alterparam vbp_hold=$vbp0
alterparam hold=1
setplot new
set store = $curplot
set tset = 8e-9

* ---------------------------------------------------------------------------------------------------
* Band sweep
* ---------------------------------------------------------------------------------------------------
* Bands from the top down at FINE 0, and at FINE 255 where FINE 0 is at most 0.8 GHz, until a band
* no longer reaches 0.6 GHz; then band 0 at FINE 0 and the top code. A run is 8 ns of hold and
* settling, then 10 periods between interpolated CKV crossings. Bounds on the frequency (fhi, flo)
* set the time step (50 points a cycle at fhi) and the run's length (11.2 periods at flo).
let f0 = vector(32)*0
let f255 = vector(32)*0
let fhi = 2e9
let flo = 0.7e9
let scan = 1
foreach b 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  foreach c 0 255
    let go = 0
    if $c = 0
      let go = scan
      if $b = 0
        let go = 1
        if scan = 0
          let flo = 0.55*fhi
        end
      end
    else
      if $b = 31
        let go = 1
      end
      if scan = 1 & f0[$b] <= 0.8e9
        let go = 1
      end
      if go = 1
        let fhi = 1.15*f0[$b]
        let flo = f0[$b]
      end
    end
    if go = 1
      alterparam band=$b
      alterparam fine=$c
      reset
      let tstep = 1/(50*fhi)
      let tstop = $tset + 11.2/flo
      tran $&tstep $&tstop 0 $&tstep
      set run = $curplot
      meas tran ta when v(CKV)=$vh rise=1 td=$tset
      meas tran tb when v(CKV)=$vh rise=11 td=$tset
      let fq = 10/(tb - ta)
      set fq = $&fq
      setplot $store
      destroy $run
      if $c = 0
        let f0[$b] = $fq
      else
        let f255[$b] = $fq
        if $fq < 0.6e9
          let scan = 0
        end
      end
    end
  end
  if f0[$b] > 0
    let fhi = f0[$b]
    let flo = 0.9*f0[$b]
  end
end

* ---------------------------------------------------------------------------------------------------
* Range figures
* ---------------------------------------------------------------------------------------------------
* Bands that reach into 0.6-0.8 GHz set fmin, fmax, the overlap of neighbours, the largest band step
* and the smallest fine range. The 800 MHz band holds 0.8 GHz nearest the middle of its range.
let lo = 0.6e9
let hi = 0.8e9
let fmin = 1e12
let fmax = 0
let ovl = 1e12
let stepmax = 0
let frange = 1e12
let prev = -1
let best = 1e12
let b8 = -1
let b = 0
repeat 32
  if f0[b] <= hi & f255[b] >= lo
    if f0[b] < fmin
      let fmin = f0[b]
    end
    if f255[b] > fmax
      let fmax = f255[b]
    end
    if f255[b] - f0[b] < frange
      let frange = f255[b] - f0[b]
    end
    if prev >= 0
      if f255[prev] - f0[b] < ovl
        let ovl = f255[prev] - f0[b]
      end
      if f0[b] - f0[prev] > stepmax
        let stepmax = f0[b] - f0[prev]
      end
    end
    let prev = b
  end
  if f0[b] <= hi & f255[b] >= hi
    let d = abs(hi - (f0[b] + f255[b])/2)
    if d < best
      let best = d
      let b8 = b
    end
  end
  let b = b + 1
end
let fmin_ghz = fmin/1e9
let fmax_ghz = fmax/1e9
let overlap_mhz = ovl/1e6
let band_step_max_mhz = stepmax/1e6
let fine_range_mhz = frange/1e6
let top_ghz = f255[31]/1e9
let bottom_ghz = f0[0]/1e9
let ratio = f255[31]/f0[0]
let band_for_800 = b8

* ---------------------------------------------------------------------------------------------------
* Fine sweep in the 800 MHz band
* ---------------------------------------------------------------------------------------------------
* The step into every bit from the bits below it gives the DNL, at the carry's lowest code (2^k - 1
* to 2^k) and at its highest (255 - 2^k to 256 - 2^k), with the single LSB steps at either end. A
* bit's pairs add the same capacitance whatever the bits above it hold, so the other carries into a
* bit differ from these two only by the slope of the curve between them. The LSB is the mean step of
* this sweep, codes 64 and 128 give the gain at mid code, and code 128 the DCO's power.
let fc = vector(256)*0
let fhi = f255[b8]
let flo = f0[b8]
alterparam band=$&b8
foreach c 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 191 192 223 224 239 240 247 248 251 252 253 254 255
  alterparam fine=$c
  reset
  let tstep = 1/(50*fhi)
  let tstop = $tset + 11.2/flo
  tran $&tstep $&tstop 0 $&tstep
  set run = $curplot
  meas tran ta when v(CKV)=$vh rise=1 td=$tset
  meas tran tb when v(CKV)=$vh rise=11 td=$tset
  let fq = 10/(tb - ta)
  set fq = $&fq
  meas tran iddd avg i(vddd) from=$&ta to=$&tb
  let pq = -iddd*$pw
  set pq = $&pq
  setplot $store
  destroy $run
  let fc[$c] = $fq
  if $c = 128
    let dco_power_mw = $pq
  end
end
let lsb = (fc[255] - fc[0])/255
let lsb_mhz = lsb/1e6
let dnl_lsb = 0
let dnl_worst_code = -1
foreach c 0 1 3 7 15 31 63 127 191 223 239 247 251 253 254
  let dd = abs((fc[$c + 1] - fc[$c])/lsb - 1)
  let ds = (fc[$c + 1] - fc[$c])/lsb - 1
  echo carry_table $c $&ds
  if dd > dnl_lsb
    let dnl_lsb = dd
    let dnl_worst_code = $c
  end
end
let kdco_mhz = (fc[128] - fc[64])/64/1e6
let fine_over_step = frange/stepmax

* ---------------------------------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------------------------------
let b = 0
repeat 32
  let fa = f0[b]/1e6
  let fb = f255[b]/1e6
  echo band_table $&b $&fa $&fb
  let b = b + 1
end
echo fmin_ghz = $&fmin_ghz
echo fmax_ghz = $&fmax_ghz
echo overlap_mhz = $&overlap_mhz
echo ratio = $&ratio
echo top_ghz = $&top_ghz
echo bottom_ghz = $&bottom_ghz
echo band_for_800 = $&band_for_800
echo kdco_mhz = $&kdco_mhz
echo lsb_mhz = $&lsb_mhz
echo dnl_lsb = $&dnl_lsb
echo dnl_worst_code = $&dnl_worst_code
echo band_step_max_mhz = $&band_step_max_mhz
echo fine_range_mhz = $&fine_range_mhz
echo fine_over_step = $&fine_over_step
echo dco_power_mw = $&dco_power_mw
.endc
.end
