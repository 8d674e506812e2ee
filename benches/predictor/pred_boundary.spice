predictor boundary bench: FREFD to BIN with FREF at each sixth boundary
* ==================================================================================================
* pred_boundary.spice
* Sampler decision time at the sixth boundaries
* ==================================================================================================
* Ideal ring phases with 30 ps edges, P_k rising at tp0 + k*tv/6; loads as in pred_sweep (a copy of
* the TDC input on CKVP and of its clock tree on FREFD). FREF rises twice, 30 ps edges: for 0.6 ns
* in mid-sixth j+3 (th), which leaves every sense stage with the decision opposite to the case's,
* then at the case (tc), and stays high.
* Boundary j of the TDC frame is where the copy of FA_0 flips as FREF crosses P0's rise, plus
* j*tv/6. The sampler's own boundary j is where its sense stage k = j mod 3 flips (P_k's rise for
* j < 3, its fall above), found by bisection to 0.06 ps (the frame to 0.17 ps). Each case places
* FREF at -2, 0 and +2 ps of both boundaries (and 30 ps either side of the sampler's own) and prints
* the time from FREFD to the last BIN crossing, the sense stage's own time to |Q - QB| > 0.8 VDD,
* the bin read at FREFD + 1.15 ns and how many BIN bits then sit off their rail by over 10%. A
* case is late when BIN has not settled within 0.3 T_V.
.param tv=1.25n tp0=0.2n tc=3n th={tc-1.4167*tv}

VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
VP0 P0 0 PULSE(0 {vdd} {tp0}          30p 30p {tv/2-30p} {tv})
VP1 P1 0 PULSE(0 {vdd} {tp0+tv/6}     30p 30p {tv/2-30p} {tv})
VP2 P2 0 PULSE(0 {vdd} {tp0+2*tv/6}   30p 30p {tv/2-30p} {tv})
VP3 P3 0 PULSE(0 {vdd} {tp0+3*tv/6}   30p 30p {tv/2-30p} {tv})
VP4 P4 0 PULSE(0 {vdd} {tp0+4*tv/6}   30p 30p {tv/2-30p} {tv})
VP5 P5 0 PULSE(0 {vdd} {tp0+5*tv/6}   30p 30p {tv/2-30p} {tv})
VFR FREF 0 PWL(0 0 {th} 0 {th+30p} {vdd} {th+0.6n} {vdd} {th+0.63n} 0 {tc} 0 {tc+30p} {vdd})
VS0 SEL0 0 0
VS1 SEL1 0 0
VS2 SEL2 0 0
VEN TDC_EN 0 {vdd}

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
set tvs = 1.25e-9
set tp0s = 0.2e-9
set boundaries = ( 0 1 2 3 4 5 )

* ------------------------------------------------------------------------------------------------
* TDC frame: FA_0 against FREF across P0's rise
* ------------------------------------------------------------------------------------------------
set lo = -250e-12
set hi = 100e-12
set side = lo
foreach x $lo $hi
  let tcx = $tp0s + 2*$tvs + $x
  alterparam tc = $&tcx
  reset
  let tstop = tcx + 2e-9
  tran 5p $&tstop
  let tcx = $tp0s + 2*$tvs + $x
  let vh = v(vdd)[0]/2
  let tfd = 0
  meas tran tfd when v(frefd)=$&vh rise=1 from=$&tcx
  if tfd lt tcx
    echo "frame: no FREFD"
  end
  let ta = tfd + 1.15e-9
  let fa = -10
  meas tran fa find v(fa0) at=$&ta
  if fa lt -5
    echo "frame: measurement failed"
  end
  let st = (fa gt vh)
  set st_$side = "$&st"
  set side = hi
end
if $st_lo = $st_hi
  echo "frame: FA_0 does not flip between the bracket's ends"
end
repeat 11
  let mid = ($lo + $hi)/2
  let tcx = $tp0s + 2*$tvs + mid
  alterparam tc = $&tcx
  reset
  let tstop = tcx + 2e-9
  tran 5p $&tstop
  let mid = ($lo + $hi)/2
  let tcx = $tp0s + 2*$tvs + mid
  let vh = v(vdd)[0]/2
  meas tran tfd when v(frefd)=$&vh rise=1 from=$&tcx
  let ta = tfd + 1.15e-9
  let fa = -10
  meas tran fa find v(fa0) at=$&ta
  if fa lt -5
    echo "frame: measurement failed"
  end
  let st = (fa gt vh)
  if st = $st_lo
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
end
let frame = ($lo + $hi)/2
set frame = "$&frame"
let frame_ps = frame*1e12
echo "tdc_frame_ps = $&frame_ps"

* ------------------------------------------------------------------------------------------------
* each boundary: the sampler's own by bisection of sense stage j mod 3 from 90 ps before to 30 ps
* after boundary j of the frame, then the cases
* ------------------------------------------------------------------------------------------------
set worst_nom = 0
set worst_own = 0
set worst_far = 0
set nlate = 0
set nwrong = 0
set nunsettled = 0
foreach j $boundaries
  let sk = $j - 3*floor($j/3)
  set sk = "$&sk"
  let jm = $j - 1
  if $j = 0
    let jm = 5
  end
  set jm = "$&jm"
  set lo = -90e-12
  set hi = 30e-12
  set side = lo
  foreach x $lo $hi
    let tcx = $tp0s + 2*$tvs + $frame + $j*$tvs/6 + $x
    alterparam tc = $&tcx
    reset
    let tstop = tcx + 2e-9
    tran 5p $&tstop
    let tcx = $tp0s + 2*$tvs + $frame + $j*$tvs/6 + $x
    let vh = v(vdd)[0]/2
    let tfd = 0
    meas tran tfd when v(frefd)=$&vh rise=1 from=$&tcx
    let ta = tfd + 1.15e-9
    let qa = -10
    meas tran qa find v(xp.q$sk) at=$&ta
    if qa lt -5
      echo "boundary $j: measurement failed"
    end
    let st = (qa gt vh)
    set st_$side = "$&st"
    set side = hi
  end
  if $st_lo = $st_hi
    echo "boundary $j: sense stage $sk does not flip between the bracket's ends"
  end
  repeat 11
    let mid = ($lo + $hi)/2
    let tcx = $tp0s + 2*$tvs + $frame + $j*$tvs/6 + mid
    alterparam tc = $&tcx
    reset
    let tstop = tcx + 2e-9
    tran 5p $&tstop
    let mid = ($lo + $hi)/2
    let tcx = $tp0s + 2*$tvs + $frame + $j*$tvs/6 + mid
    let vh = v(vdd)[0]/2
    meas tran tfd when v(frefd)=$&vh rise=1 from=$&tcx
    let ta = tfd + 1.15e-9
    let qa = -10
    meas tran qa find v(xp.q$sk) at=$&ta
    if qa lt -5
      echo "boundary $j: measurement failed"
    end
    let st = (qa gt vh)
    if st = $st_lo
      set lo = "$&mid"
    else
      set hi = "$&mid"
    end
  end
  let own = ($lo + $hi)/2
  set own = "$&own"
  let own_ps = own*1e12
  echo "own_boundary_ps_$j = $&own_ps"

  * ref 0: boundary j of the frame; ref 1: the sampler's own; ref 2: 30 ps from its own
  foreach ref 0 1 2
    set base = 0
    set offs = ( -2 0 2 )
    if $ref gt 0
      set base = $own
    end
    if $ref = 2
      set offs = ( -30 30 )
    end
    foreach offp $offs
      let tcx = $tp0s + 2*$tvs + $frame + $j*$tvs/6 + $base + $offp*1e-12
      alterparam tc = $&tcx
      reset
      let tstop = tcx + 2e-9
      tran 5p $&tstop
      let tcx = $tp0s + 2*$tvs + $frame + $j*$tvs/6 + $base + $offp*1e-12
      let vh = v(vdd)[0]/2
      let vv = v(vdd)[0]
      let tfd = 0
      meas tran tfd when v(frefd)=$&vh rise=1 from=$&tcx
      if tfd lt tcx
        echo "case $j $ref $offp: no FREFD"
      end
      let tend = tfd + 1.15e-9
      let tlast = tfd
      let nrail = 0
      foreach b 0 1 2
        let tx = 0
        meas tran tx when v(bin$b)=$&vh cross=last from=$&tfd to=$&tend
        if tx gt tlast
          let tlast = tx
        end
        let bv = -10
        meas tran bv find v(bin$b) at=$&tend
        if bv lt -5
          echo "case $j $ref $offp: BIN$b measurement failed"
        end
        if abs(bv - vh) lt 0.4*vv
          let nrail = nrail + 1
        end
        set bv$b = "$&bv"
      end
      let bin = ($bv0 gt vh) + 2*($bv1 gt vh) + 4*($bv2 gt vh)
      let tk = 0
      meas tran tk when v(xp.cks)=$&vh rise=1 from=$&tfd
      let dq = v(xp.q$sk) - v(xp.qb$sk)
      let tq1 = 0
      let tq2 = 0
      meas tran tq1 when dq=0.8*$&vv cross=last from=$&tfd to=$&tend
      meas tran tq2 when dq=-0.8*$&vv cross=last from=$&tfd to=$&tend
      let tq = tq1
      if tq2 gt tq1
        let tq = tq2
      end
      let settle_ps = (tlast - tfd)*1e12
      let sense_ps = (tq - tfd)*1e12
      let clock_ps = (tk - tfd)*1e12
      if tq lt tfd
        let sense_ps = -1
      end
      let late = (tlast - tfd gt 0.3*$tvs) + (nrail gt 0)
      let ok = (bin eq $j) + (bin eq $jm)
      let offps = $offp
      if offps lt 0
        let ok = (bin eq $jm)
      end
      if offps gt 0
        let ok = (bin eq $j)
      end
      echo "boundary $j ref $ref $&offps ps: bin $&bin settle_ps $&settle_ps sense_ps $&sense_ps clock_ps $&clock_ps off_rail $&nrail late $&late bin_ok $&ok"
      if late gt 0
        let n = $nlate + 1
        set nlate = "$&n"
      end
      if nrail gt 0
        let n = $nunsettled + 1
        set nunsettled = "$&n"
      end
      if ok = 0
        let n = $nwrong + 1
        set nwrong = "$&n"
      end
      if $ref = 0
        if settle_ps gt $worst_nom
          set worst_nom = "$&settle_ps"
        end
      end
      if $ref = 1
        if settle_ps gt $worst_own
          set worst_own = "$&settle_ps"
        end
      end
      if $ref = 2
        if settle_ps gt $worst_far
          set worst_far = "$&settle_ps"
        end
      end
    end
  end
end
let limit_ps = 0.3*$tvs*1e12
echo "bin_settle_limit_ps = $&limit_ps"
echo "bin_settle_worst_nom_ps = $worst_nom"
echo "bin_settle_worst_own_ps = $worst_own"
echo "bin_settle_worst_far_ps = $worst_far"
echo "bin_late_cases = $nlate"
echo "bin_unsettled_cases = $nunsettled"
echo "bin_wrong_cases = $nwrong"
.endc
.end
