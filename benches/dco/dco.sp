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

.param band=0 hop=0 tband=20n fine=0 nodeb=1 hold=1 vbn_hold=0 vbp_hold={vdd}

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
* BAND starts at band+hop and steps to band at tband with 50 ps edges, as in a band search. The
* sweeps keep hop at 0, so their BAND is constant.
.func bit(code, w) {floor(code/w) - 2*floor(code/(2*w))}
vb0 BAND0 0 pwl(0 {vdd*bit(band+hop, 1)} {tband} {vdd*bit(band+hop, 1)} {tband+50p} {vdd*bit(band, 1)})
vb1 BAND1 0 pwl(0 {vdd*bit(band+hop, 2)} {tband} {vdd*bit(band+hop, 2)} {tband+50p} {vdd*bit(band, 2)})
vb2 BAND2 0 pwl(0 {vdd*bit(band+hop, 4)} {tband} {vdd*bit(band+hop, 4)} {tband+50p} {vdd*bit(band, 4)})
vb3 BAND3 0 pwl(0 {vdd*bit(band+hop, 8)} {tband} {vdd*bit(band+hop, 8)} {tband+50p} {vdd*bit(band, 8)})
vb4 BAND4 0 pwl(0 {vdd*bit(band+hop, 16)} {tband} {vdd*bit(band+hop, 16)} {tband+50p} {vdd*bit(band, 16)})
vf0 FINE0 0 {vdd*bit(fine, 1)}
vf1 FINE1 0 {vdd*bit(fine, 2)}
vf2 FINE2 0 {vdd*bit(fine, 4)}
vf3 FINE3 0 {vdd*bit(fine, 8)}
vf4 FINE4 0 {vdd*bit(fine, 16)}
vf5 FINE5 0 {vdd*bit(fine, 32)}
vf6 FINE6 0 {vdd*bit(fine, 64)}
vf7 FINE7 0 {vdd*bit(fine, 128)}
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

* The ring and the divider have metastable DC points: start both in a state of their cycle. Node B
* starts high (nodeb 1) or low (nodeb 0).
.ic v(xdco.A)={vdd*(1 - nodeb)} v(xdco.B)={vdd*nodeb}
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

* Saved: CKV, the DCO's current, the ring and every node that can hold charge (band unit plates, fine
* array controls, bias filter nodes)
save CKV vddd#branch xdco.a xdco.b xdco.c VBN VBP xbias.dn xbias.dp
save xdco.xb0a.x xdco.xb1a.x xdco.xb2a.x xdco.xb3a.x xdco.xb4a.x xdco.xb0b.x xdco.xb1b.x xdco.xb2b.x
save xdco.xb3b.x xdco.xb4b.x xdco.xb0c.x xdco.xb1c.x xdco.xb2c.x xdco.xb3c.x xdco.xb4c.x
save xdco.ft0 xdco.ft1 xdco.ft2 xdco.ft3 xdco.ft4 xdco.ft5 xdco.ft6 xdco.ft7 xdco.ft8
save xdco.fb0 xdco.fb1 xdco.fb2 xdco.fb3 xdco.fb4 xdco.fb5 xdco.fb6 xdco.fb7 xdco.fb8

* ---------------------------------------------------------------------------------------------------
* Band sweep
* ---------------------------------------------------------------------------------------------------
* Bands from the top down at FINE 0, and at FINE 255 where FINE 0 is at most 0.8 GHz, until a band
* no longer reaches 0.6 GHz; then band 0 at FINE 0 and the top code. Band 0 also runs at FINE 255
* when the scan reaches it, which happens when every band starts above 0.8 GHz. A run is 8 ns of
* hold and settling, then 10 periods between interpolated CKV crossings. Bounds on the frequency
* (fhi, flo) set the time step (50 points a cycle at fhi) and the run's length (11.2 periods at flo).
* Bounds that miss are widened and the run repeated: a run without 10 periods doubles its length,
* and one faster than fhi gets fhi 15% above its reading. At most four runs are made a code.
let f0 = vector(32)*0
let f255 = vector(32)*0
let fhi = 2e9
let flo = 0.7e9
let scan = 1
let dead = 0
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
      if scan = 1
        if f0[$b] <= 0.8e9
          let go = 1
        end
        if $b = 0
          let go = 1
        end
      end
      if go = 1
        let fhi = 1.15*f0[$b]
        let flo = f0[$b]
      end
    end
    if dead = 1
      let go = 0
    end
    if go = 1
      alterparam band=$b
      alterparam fine=$c
      let span = 11.2/flo
      let fq = 0
      let tries = 0
      while tries < 4
        reset
        let tstep = 1/(50*fhi)
        let tstop = $tset + span
        tran $&tstep $&tstop 0 $&tstep
        set run = $curplot
        let ta = 0
        let tb = 0
        meas tran ta when v(CKV)=$vh rise=1 td=$tset
        meas tran tb when v(CKV)=$vh rise=11 td=$tset
        let fr = 0
        if tb > ta
          let fr = 10/(tb - ta)
        end
        set fr = $&fr
        setplot $store
        destroy $run
        let fq = $fr
        let tries = tries + 1
        if fq = 0
          let span = 2*span
        else
          if fq > fhi
            let fhi = 1.15*fq
          else
            let tries = 4
          end
        end
      end
      if fq = 0
        echo band $b FINE $c gave no 10 periods
        let dead = 1
      end
      if $c = 0
        let f0[$b] = fq
      else
        let f255[$b] = fq
        if fq < 0.6e9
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

* A code without 10 periods in eight times its run means a ring that does not run, so the deck stops
* there and prints no figures, which leaves every row of the bench unmeasured.
if dead = 1
  quit
end

* ---------------------------------------------------------------------------------------------------
* Range figures
* ---------------------------------------------------------------------------------------------------
* Bands that reach into 0.6-0.8 GHz set fmin, fmax, the overlap of neighbours, the largest band step
* and the smallest fine range. Where none reaches in, the band nearest the window stands in, so the
* figures still show how far the range misses: band 0 when every band starts above 0.8 GHz, otherwise
* the highest band starting at or below it. With one band in reach the overlap is its margin over
* the window's worse edge, negative where part of 0.6-0.8 GHz is not covered.
let lo = 0.6e9
let hi = 0.8e9
let reach = vector(32)*0
let nreach = 0
let b = 0
repeat 32
  if f0[b] > 0 & f0[b] <= hi & f255[b] >= lo
    let reach[b] = 1
    let nreach = nreach + 1
  end
  let b = b + 1
end
if nreach = 0
  let nreach = 1
  if f0[0] > hi
    let reach[0] = 1
  else
    let top = 0
    let b = 0
    repeat 32
      if f0[b] > 0 & f0[b] <= hi
        let top = b
      end
      let b = b + 1
    end
    let reach[top] = 1
  end
end

let fmin = 1e12
let fmax = 0
let ovl = 1e12
let stepmax = 0
let frange = 1e12
let prev = -1
let best = 1e12
let held = -1
let b = 0
repeat 32
  if reach[b] = 1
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
    let d = abs(hi - (f0[b] + f255[b])/2)
    if f0[b] > hi | f255[b] < hi
      let d = 1e9 + abs(hi - f0[b])
      if abs(hi - f255[b]) < abs(hi - f0[b])
        let d = 1e9 + abs(hi - f255[b])
      end
    end
    if d < best
      let best = d
      let held = b
    end
  end
  let b = b + 1
end
if nreach = 1
  let ovl = f255[held] - hi
  if lo - f0[held] < ovl
    let ovl = lo - f0[held]
  end
end
let band_for_800 = held
if best >= 1e9
  let band_for_800 = -1
end
let fmin_ghz = fmin/1e9
let fmax_ghz = fmax/1e9
let overlap_mhz = ovl/1e6
let band_step_max_mhz = stepmax/1e6
let fine_range_mhz = frange/1e6
let top_ghz = f255[31]/1e9
let bottom_ghz = f0[0]/1e9
let ratio = f255[31]/f0[0]

* ---------------------------------------------------------------------------------------------------
* Fine sweep in the held band
* ---------------------------------------------------------------------------------------------------
* The held band is the 800 MHz band, which holds 0.8 GHz nearest the middle of its range, or the band
* in reach nearest 0.8 GHz where none holds it. The step into every bit from the bits below it gives
* the DNL, at the carry's lowest code (2^k - 1 to 2^k) and at its highest (255 - 2^k to 256 - 2^k),
* with the single LSB steps at either end. A bit's pairs add the same capacitance whatever the bits
* above it hold, so the other carries into a bit differ from these two only by the slope of the curve
* between them. The LSB is the mean step of this sweep, codes 64 and 128 give the gain at mid code,
* and code 128 the DCO's power.
let fc = vector(256)*0
let fhi = f255[held]
let flo = f0[held]
alterparam band=$&held
foreach c 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 191 192 223 224 239 240 247 248 251 252 253 254 255
  alterparam fine=$c
  let span = 11.2/flo
  let fq = 0
  let tries = 0
  while tries < 4
    reset
    let tstep = 1/(50*fhi)
    let tstop = $tset + span
    tran $&tstep $&tstop 0 $&tstep
    set run = $curplot
    let ta = 0
    let tb = 0
    meas tran ta when v(CKV)=$vh rise=1 td=$tset
    meas tran tb when v(CKV)=$vh rise=11 td=$tset
    let fr = 0
    let pr = 0
    if tb > ta
      let fr = 10/(tb - ta)
      meas tran iddd avg i(vddd) from=$&ta to=$&tb
      let pr = -iddd*$pw
    end
    set fr = $&fr
    set pr = $&pr
    setplot $store
    destroy $run
    let fq = $fr
    let tries = tries + 1
    if fq = 0
      let span = 2*span
    else
      let tries = 4
    end
  end
  if fq = 0
    echo band $&held FINE $c gave no 10 periods
  end
  let fc[$c] = fq
  if $c = 128
    let dco_power_mw = $pr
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

* ---------------------------------------------------------------------------------------------------
* Creep at a held code
* ---------------------------------------------------------------------------------------------------
* The held band at FINE 128 for 450 ns, the loop run's length, from each starting state of the ring
* (node B high, then low). The frequency is read over whole periods from the first CKV crossing after
* 20 ns and after 410 ns, as many as fit in 40 ns at 97% of the sweep's reading. Each band unit's
* plate swing in both windows goes to plate_table, and its extremes to the plates_ figures.
alterparam fine=128
let fmid = fc[128]
let nper = floor(0.97*40e-9*fmid) - 1
let nrise = nper + 1
set nper = $&nper
set nrise = $&nrise
let tstep = 1/(50*fmid)
let creep = vector(2)*0
let creep_ok = vector(2)*0
foreach s 1 0
  alterparam nodeb=$s
  reset
  tran $&tstep 450n 0 $&tstep
  set run = $curplot
  let t1 = 0
  let t2 = 0
  let t3 = 0
  let t4 = 0
  meas tran t1 when v(CKV)=$vh rise=1 td=20n
  meas tran t2 when v(CKV)=$vh rise=$nrise td=20n
  meas tran t3 when v(CKV)=$vh rise=1 td=410n
  meas tran t4 when v(CKV)=$vh rise=$nrise td=410n
  let ok = 0
  let fa = 0
  let fb = 0
  if t2 > t1 & t4 > t3 & t2 <= 60e-9
    let ok = 1
    let fa = $nper/(t2 - t1)/1e6
    let fb = $nper/(t4 - t3)/1e6
  end
  let cr = fb - fa
  meas tran vbn_start_v avg v(VBN) from=20n to=60n
  meas tran vbn_end_v avg v(VBN) from=410n to=450n
  meas tran vbp_start_v avg v(VBP) from=20n to=60n
  meas tran vbp_end_v avg v(VBP) from=410n to=450n

  * plate swings
  let ws = (time ge 20e-9) & (time le 60e-9)
  let we = (time ge 410e-9) & (time le 450e-9)
  let lows = 1e3
  let highs = -1e3
  let lowe = 1e3
  let highe = -1e3
  foreach p xdco.xb0a.x xdco.xb1a.x xdco.xb2a.x xdco.xb3a.x xdco.xb4a.x xdco.xb0b.x xdco.xb1b.x xdco.xb2b.x xdco.xb3b.x xdco.xb4b.x xdco.xb0c.x xdco.xb1c.x xdco.xb2c.x xdco.xb3c.x xdco.xb4c.x
    let ps0 = vecmin(v($p) + 1e3*(1 - ws))
    let ps1 = vecmax(v($p) - 1e3*(1 - ws))
    let pe0 = vecmin(v($p) + 1e3*(1 - we))
    let pe1 = vecmax(v($p) - 1e3*(1 - we))
    echo plate_table nodeb $s $p $&ps0 $&ps1 $&pe0 $&pe1
    if ps0 < lows
      let lows = ps0
    end
    if ps1 > highs
      let highs = ps1
    end
    if pe0 < lowe
      let lowe = pe0
    end
    if pe1 > highe
      let highe = pe1
    end
  end
  set fa = $&fa
  set fb = $&fb
  set cr = $&cr
  set ok = $&ok
  set lows = $&lows
  set highs = $&highs
  set lowe = $&lowe
  set highe = $&highe
  setplot $store
  destroy $run
  let creep[$s] = $cr
  let creep_ok[$s] = $ok
  echo creep_table nodeb $s $fa $fb
  if $s = 1
    echo plates_b_high_start_min_v = $lows
    echo plates_b_high_start_max_v = $highs
    echo plates_b_high_end_min_v = $lowe
    echo plates_b_high_end_max_v = $highe
  else
    echo plates_b_low_start_min_v = $lows
    echo plates_b_low_start_max_v = $highs
    echo plates_b_low_end_min_v = $lowe
    echo plates_b_low_end_max_v = $highe
  end
end
alterparam nodeb=1
let creep_b_high_mhz = creep[1]
let creep_b_low_mhz = creep[0]
let creep_mhz = creep[1]
if abs(creep[0]) > abs(creep[1])
  let creep_mhz = creep[0]
end

* ---------------------------------------------------------------------------------------------------
* Band memory
* ---------------------------------------------------------------------------------------------------
* The held band at FINE 128 reached from the band above and from the band below, BAND stepping 20 ns
* into the run; 10 periods from the first CKV crossing 40 ns after the step. At an end of the bank
* the test moves one band inward, since one neighbour is missing.
let mband = held
if mband < 1
  let mband = 1
end
if mband > 30
  let mband = 30
end
alterparam band=$&mband
let tstop = 60e-9 + 12/(0.85*fmid)
let fm = vector(2)*0
let mem_ok = vector(2)*0
set fmid = $&fmid
foreach h 1 -1
  alterparam hop=$h
  reset
  tran $&tstep $&tstop 0 $&tstep
  set run = $curplot
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(CKV)=$vh rise=1 td=60n
  meas tran t2 when v(CKV)=$vh rise=11 td=60n
  let fr = 0
  let dfr = 0
  if t2 > t1
    let fr = 10/(t2 - t1)/1e6
    let dfr = fr - $fmid/1e6
  end
  set fr = $&fr
  set dfr = $&dfr
  setplot $store
  destroy $run
  echo memory_table band $&mband from $h $fr
  if $fr > 0
    if $h = 1
      let fm[0] = $dfr
      let mem_ok[0] = 1
    else
      let fm[1] = $dfr
      let mem_ok[1] = 1
    end
  end
end
alterparam hop=0

* ---------------------------------------------------------------------------------------------------
* Held code over temperature
* ---------------------------------------------------------------------------------------------------
* The held band at FINE 128 at -40, 27 and 125 C, on the corner's process and supply, the bias held at
* its own operating point at each temperature. The drift is the half-span over the mean of the
* extremes. The temperature is set after each reset, which restores the deck's own.
let ftemp = vector(3)*0
let temp_ok = 0
let k = 0
foreach t -40 27 125
  alterparam hold=0
  reset
  set temp = $t
  op
  set oprun = $curplot
  let vbn1 = v(VBN)
  let vbp1 = v(VBP)
  set vbn1 = $&vbn1
  set vbp1 = $&vbp1
  setplot $store
  destroy $oprun
  alterparam vbn_hold=$vbn1
  alterparam vbp_hold=$vbp1
  alterparam hold=1
  reset
  set temp = $t
  let tstop = $tset + 12/(0.8*fmid)
  tran $&tstep $&tstop 0 $&tstep
  set run = $curplot
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(CKV)=$vh rise=1 td=$tset
  meas tran t2 when v(CKV)=$vh rise=11 td=$tset
  let fr = 0
  if t2 > t1
    let fr = 10/(t2 - t1)/1e6
  end
  set fr = $&fr
  setplot $store
  destroy $run
  echo temp_table $t $fr
  let ftemp[k] = $fr
  if $fr > 0
    let temp_ok = temp_ok + 1
  end
  let k = k + 1
end
alterparam vbn_hold=$vbn0
alterparam vbp_hold=$vbp0

* ---------------------------------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------------------------------
* Figures that cannot be formed are left out, so their rows read "not measured": the band step and
* fine-over-step with one band in reach, the creep when a window's crossings were not found, and the
* band memory when either run gave no 10 periods, and the drift over temperature when one of its runs
* gave none.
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
echo held_band = $&held
echo kdco_mhz = $&kdco_mhz
echo lsb_mhz = $&lsb_mhz
echo dnl_lsb = $&dnl_lsb
echo dnl_worst_code = $&dnl_worst_code
if stepmax > 0
  let fine_over_step = frange/stepmax
  echo band_step_max_mhz = $&band_step_max_mhz
  echo fine_over_step = $&fine_over_step
end
echo fine_range_mhz = $&fine_range_mhz
echo dco_power_mw = $&dco_power_mw
if creep_ok[1] = 1
  echo creep_b_high_mhz = $&creep_b_high_mhz
end
if creep_ok[0] = 1
  echo creep_b_low_mhz = $&creep_b_low_mhz
end
if creep_ok[0] = 1 & creep_ok[1] = 1
  echo creep_mhz = $&creep_mhz
end
if mem_ok[0] = 1 & mem_ok[1] = 1
  let band_memory_mhz = fm[0] - fm[1]
  echo band_memory_band = $&mband
  echo band_memory_mhz = $&band_memory_mhz
end
if temp_ok = 3
  let temp_m40_mhz = ftemp[0]
  let temp_27_mhz = ftemp[1]
  let temp_125_mhz = ftemp[2]
  let temp_drift_pct = 100*(vecmax(ftemp) - vecmin(ftemp))/(vecmax(ftemp) + vecmin(ftemp))
  echo temp_m40_mhz = $&temp_m40_mhz
  echo temp_27_mhz = $&temp_27_mhz
  echo temp_125_mhz = $&temp_125_mhz
  echo temp_drift_pct = $&temp_drift_pct
end
.endc
.end
