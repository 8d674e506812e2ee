retimer bench: CKR and BINL with FREF slid across one DCO period, three frequencies
* ------------------------------------------------------------------------------------------------
* retimer.sp
* Retimer with FREF at every position of one DCO period
* ------------------------------------------------------------------------------------------------
* CKV and CKVB are ideal complementary clocks (edges 8% of T_V) standing for the predictor's CKVD
* and CKVBD. The sampler decides FREFD + tfr against the phases, CKVD among them, where tfr is its
* clock buffer plus the CKVD buffer. The retimer's copy of those buffers gives tfr at the corner
* (FREFD to fdd, measured in a short first run), and FREF's time here is FREFD + tfr.
* FREFD runs near 100 MHz, 50% duty, with period (nper + step/np) T_V, nper the whole periods
* nearest 10 ns: FREF k sits at (1/2 + k step)/np of T_V after a CKV rise, never nearer than
* T_V/(2 np) to a border.
* step 1 slides FREF by one position a cycle. Step 13 jumps it by about half a period, so the bin
* alternates between the two paths every cycle.
* BIN is an ideal sampler (the sixth of T_V in which FREFD + tfr rose), valid tbin after FREFD
* rises (the predictor's slowest decision at the corner, FREF 13 ps from a phase edge). As in the
* predictor, whose decoder reads 6 while its sense stages are precharged, it is 6 while FREFD is low,
* here from tclr after FREFD falls.
* Each cycle from the third on (the retimer has no reset) is judged on:
*   one CKR rise between FREFD k and FREFD k+1;
*   the CKV rises between FREFD + tfr and CKR: 1 for BINL 0..3, 2 for BINL 4, 5 (c_int);
*   BINL equal to the cycle's BIN at the CKR rise and still 0.1 ns before FREFD k+1.
* The CKR rise is also timed against the nearest CKV rise, where the counter moves (ckr_space_tv).
* The top frequency is the DCO's top code at the corner, told by the supply.
* Boundary cases (0.8 GHz): FREF held at -2, 0 and +2 ps of each sixth boundary j, four cycles a case,
* cycles 2 and 3 judged. The bin below the boundary is j-1 (mod 6), above it j; on it each is taken
* in turn. Each position runs with four BIN timings:
*   0  the case's bin from tbin
*   1  the other bin from 0.2 ns, the case's bin from FREFD + 0.3 T_V
*   2  the other bin from 0.2 ns, the case's bin from FREFD + 1 ns
*   3  6 until FREFD + 1 ns, then the case's bin
* A late BIN that the bin latches no longer take leaves BINL at the other bin; that case is counted
* (retimer_binl_missed), not judged, since the logic must treat it as a missed prediction. CKR is
* judged in every case: one rise, and c_int equal to the one BINL asks for.
.include ../../blocks/retimer.spice
.param fck=0.8e9
.param np=24
.param step=1
.param tv={1/fck}
.param trc={0.08*tv}
.param trf=50p
.param tdc=1n
.param tbin=0.3n
.param tclr=150p
.param nper={floor(10n*fck + 0.5)}
.param per={(nper + step/np)*tv}
.param tfr=285p
.param ph0={0.5/np}
.param bina=-1
.param binb=-1
.param tlate=1
.param tdf={tdc + trc/2 - trf/2 + (2 + ph0)*tv - tfr}
.csparam vddc={vdd}
vdd VDD 0 {vdd}
vddr VDDR 0 {vdd}
vss VSS 0 0
vck CKV 0 pulse(0 {vdd} {tdc} {trc} {trc} {tv/2-trc} {tv})
vckb CKVB 0 pulse({vdd} 0 {tdc} {trc} {trc} {tv/2-trc} {tv})
* current the two clock sources deliver into the retimer, as a voltage
bqck qck 0 v = max(-i(vck), 0) + max(-i(vckb), 0)
vfr FREFD 0 pulse(0 {vdd} {tdf} {trf} {trf} {per/2-trf} {per})

* ideal sampler, 6 from tclr after FREFD falls to tbin after it rises
* bina, binb >= 0 replace the sweep's bin before and after tlate (boundary cases)
bcyc cyc 0 v = floor((time - tdf)/per)
bsix six 0 v = floor(6*((ph0 + step*v(cyc)/np) - floor(ph0 + step*v(cyc)/np)))
bbin binv 0 v = (time - tdf - v(cyc)*per >= tbin) && (time - tdf - v(cyc)*per < per/2 + tclr)
+ ? ((time - tdf - v(cyc)*per >= tlate) ? (binb < 0 ? v(six) : binb) : (bina < 0 ? v(six) : bina)) : 6
bb0 b0s 0 v = vdd*(v(binv) - 2*floor(v(binv)/2))
bb1 b1s 0 v = vdd*(floor(v(binv)/2) - 2*floor(v(binv)/4))
bb2 b2s 0 v = vdd*floor(v(binv)/4)
rb0 b0s BIN0 1k
rb1 b1s BIN1 1k
rb2 b2s BIN2 1k
cb0 BIN0 0 20f
cb1 BIN1 0 20f
cb2 BIN2 0 20f

* retimer on its own supply
xdut VDDR VSS FREFD CKV CKVB BIN0 BIN1 BIN2 CKR BINL0 BINL1 BINL2 retimer

* CKR loads as at the top: counter capture buffer, TDC window clear, bridge and wire
xckrl CKR ckrl VDD VSS inv m=2
cckr CKR 0 4f
.options method=trap
.control
set num_threads=1

* tfr at this corner
let vhalf = 0.5*vddc
tran 10p 16n
meas tran tfa when v(FREFD)=$&vhalf rise=1
meas tran tfb when v(xdut.fdd)=$&vhalf rise=1 from=$&tfa
let tfr = tfb - tfa
let tfrps = 1e12*tfr
echo retimer_tfr_ps = $&tfrps
alterparam tfr = $&tfr
set tfrs = "$&tfr"
setplot const

let ftop = 1.38e9
let tbin = 0.6e-9
if vddc < 1.75
  let ftop = 1.25e9
  let tbin = 0.83e-9
end
if vddc > 1.85
  let ftop = 1.51e9
  let tbin = 0.47e-9
end
alterparam tbin = $&tbin

let flist = vector(3)
let flist[0] = 0.45e9
let flist[1] = 0.8e9
let flist[2] = ftop
let np = 24
set toterr = 0
foreach st 1 13
foreach fi 0 1 2
  let fv = flist[$fi]
  alterparam fck = $&fv
  alterparam step = $st
  reset
  let tv = 1/fv
  let nper = floor(10e-9*fv + 0.5)
  let per = (nper + $st/np)*tv
  let tstep = tv/50
  let tstop = (np + 3)*per + 4e-9
  tran $&tstep $&tstop
  let trc = 0.08*tv
  let tc0 = 1e-9 + trc/2
  let tfr = $tfrs
  let tf0 = tc0 + (2 + 0.5/np)*tv - tfr
  let vh = 0.5*vddc
  let nerr = 0
  let lagmin = 99
  let lagmax = 0
  * c_int per bin: -2 not seen, -1 not the same in every cycle
  let c0 = -2
  let c1 = -2
  let c2 = -2
  let c3 = -2
  let c4 = -2
  let c5 = -2
  let spmin = 1
  let k = 2
  while k < np + 2
    let tf = tf0 + k*per
    let tfn = tf + per
    let ph = (0.5 + k*$st)/np
    let bin = floor(6*(ph - floor(ph)))
    let tr1 = 0
    let tr2 = 0
    meas tran tr1 when v(CKR)=$&vh rise=1 from=$&tf
    meas tran tr2 when v(CKR)=$&vh rise=2 from=$&tf
    if tr1 > tfn
      let tr1 = 0
    end
    if tr1 = 0
      echo cycle $&k: no CKR
      let nerr = nerr + 1
    else
      if tr2 > tf
        if tr2 < tfn
          echo cycle $&k: CKR doubled
          let nerr = nerr + 1
        end
      end
      let lag = (tr1 - tf)/tv
      let edges = ceil((tr1 - tc0)/tv) - ceil((tf + tfr - tc0)/tv)
      let l0 = -1
      let l1 = -1
      let l2 = -1
      meas tran l0 find v(BINL0) at=$&tr1
      meas tran l1 find v(BINL1) at=$&tr1
      meas tran l2 find v(BINL2) at=$&tr1
      let binl = (l0 gt vh) + 2*(l1 gt vh) + 4*(l2 gt vh)
      let want = 1 + (bin gt 3.5)
      if abs(binl - bin) > 0.5
        echo cycle $&k: BINL $&binl BIN $&bin
        let nerr = nerr + 1
      end
      * BINL held while the sampler is cleared
      let tend = tfn - 0.1e-9
      meas tran l0 find v(BINL0) at=$&tend
      meas tran l1 find v(BINL1) at=$&tend
      meas tran l2 find v(BINL2) at=$&tend
      let binle = (l0 gt vh) + 2*(l1 gt vh) + 4*(l2 gt vh)
      if abs(binle - bin) > 0.5
        echo cycle $&k: BINL $&binle at the end of the cycle, BIN $&bin
        let nerr = nerr + 1
      end
      if abs(edges - want) > 0.5
        echo cycle $&k: c_int $&edges expected $&want
        let nerr = nerr + 1
      end
      if lag < lagmin
        let lagmin = lag
      end
      if lag > lagmax
        let lagmax = lag
      end

      * space to the nearest CKV rise
      let pc = (tr1 - tc0)/tv
      let sp = pc - floor(pc)
      if 1 - sp < sp
        let sp = 1 - sp
      end
      if sp < spmin
        let spmin = sp
      end

      echo cycle $&k: bin $&bin binl $&binl lag_tv $&lag edges $&edges space_tv $&sp
      if bin = 0
        if c0 = -2
          let c0 = edges
        end
        if c0 <> edges
          let c0 = -1
        end
      end
      if bin = 1
        if c1 = -2
          let c1 = edges
        end
        if c1 <> edges
          let c1 = -1
        end
      end
      if bin = 2
        if c2 = -2
          let c2 = edges
        end
        if c2 <> edges
          let c2 = -1
        end
      end
      if bin = 3
        if c3 = -2
          let c3 = edges
        end
        if c3 <> edges
          let c3 = -1
        end
      end
      if bin = 4
        if c4 = -2
          let c4 = edges
        end
        if c4 <> edges
          let c4 = -1
        end
      end
      if bin = 5
        if c5 = -2
          let c5 = edges
        end
        if c5 <> edges
          let c5 = -1
        end
      end
    end
    let k = k + 1
  end
  let fm = floor(fv/1e6 + 0.5)
  echo retimer_errors_s{$st}_$&fm = $&nerr
  echo lag_min_tv_s{$st}_$&fm = $&lagmin
  echo lag_max_tv_s{$st}_$&fm = $&lagmax
  echo ckr_space_tv_s{$st}_$&fm = $&spmin
  if $st = 1
    echo cint_b0_$&fm = $&c0
    echo cint_b1_$&fm = $&c1
    echo cint_b2_$&fm = $&c2
    echo cint_b3_$&fm = $&c3
    echo cint_b4_$&fm = $&c4
    echo cint_b5_$&fm = $&c5
    if $fi = 1
      * supply current over the judged cycles
      let ta = tf0 + 2*per
      let tb = tf0 + (np + 2)*per
      meas tran iavg avg i(vddr) from=$&ta to=$&tb
      let iua = -1e6*iavg
      echo retimer_idd_ua_800 = $&iua
      * clock drivers' share: the charge into the two clock inputs in one period, times f
      let tq1 = tc0 + 20*tv - tv/4
      let tq2 = tq1 + tv
      meas tran qckp integ v(qck) from=$&tq1 to=$&tq2
      let ick = 1e6*qckp*fv
      echo retimer_clock_ua_800 = $&ick
    end
  end
  set toterr = "$&nerr + $toterr"
  let te = $toterr
  set toterr = "$&te"
end
end

* ------------------------------------------------------------------------------------------------
* boundary cases at 0.8 GHz
* ------------------------------------------------------------------------------------------------
set tbin_corner = "$&tbin"
alterparam fck = 0.8e9
alterparam step = 0
set nberr = 0
set nmissed = 0
set ncases = 0
foreach j 0 1 2 3 4 5
  let jm = $j - 1
  if $j = 0
    let jm = 5
  end
  set jm = "$&jm"
  foreach offp -2 0 2
    let offv = $offp
    set sides = ( 1 )
    if offv lt 0
      set sides = ( 0 )
    end
    if offv eq 0
      set sides = ( 0 1 )
    end
    foreach sd $sides
      set want = $j
      set other = $jm
      if $sd = 0
        set want = $jm
        set other = $j
      end
      foreach late 0 1 2 3
        set ba = $want
        set tb = $tbin_corner
        set tl = 1
        if $late = 1
          set ba = $other
          set tb = 0.2e-9
          set tl = 0.375e-9
        end
        if $late = 2
          set ba = $other
          set tb = 0.2e-9
          set tl = 1e-9
        end
        if $late = 3
          set tb = 1e-9
        end
        let phx = $j/6 + $offp*1e-12/1.25e-9
        alterparam ph0 = $&phx
        alterparam bina = $ba
        alterparam binb = $want
        alterparam tbin = $tb
        alterparam tlate = $tl
        reset
        let tv = 1.25e-9
        let per = 8*tv
        let tstop = 4*per + 4e-9
        let tstep = tv/50
        tran $&tstep $&tstop
        let tv = 1.25e-9
        let per = 8*tv
        let trc = 0.08*tv
        let tc0 = 1e-9 + trc/2
        let tfr = $tfrs
        let phx = $j/6 + $offp*1e-12/1.25e-9
        let tf0 = tc0 + (2 + phx)*tv - tfr
        let vh = 0.5*vddc
        let nerr = 0
        let k = 2
        while k < 4
          let tf = tf0 + k*per
          let tfn = tf + per
          let tr1 = 0
          let tr2 = 0
          meas tran tr1 when v(CKR)=$&vh rise=1 from=$&tf
          meas tran tr2 when v(CKR)=$&vh rise=2 from=$&tf
          if tr1 > tfn
            let tr1 = 0
          end
          if tr1 = 0
            echo case $j $offp $sd $late cycle $&k: no CKR
            let nerr = nerr + 1
          else
            if tr2 > tf
              if tr2 < tfn
                echo case $j $offp $sd $late cycle $&k: CKR doubled
                let nerr = nerr + 1
              end
            end
            let l0 = -1
            let l1 = -1
            let l2 = -1
            meas tran l0 find v(BINL0) at=$&tr1
            meas tran l1 find v(BINL1) at=$&tr1
            meas tran l2 find v(BINL2) at=$&tr1
            let binl = (l0 gt vh) + 2*(l1 gt vh) + 4*(l2 gt vh)

            * on a boundary FREF counts on the side that BINL names (boundary 0 is a CKV rise)
            let tref = tf + tfr
            if $offp = 0
              let tref = tf + tfr + 0.1e-12
              if binl = $jm
                let tref = tf + tfr - 0.1e-12
              end
            end
            let edges = ceil((tr1 - tc0)/tv) - ceil((tref - tc0)/tv)
            let tend = tfn - 0.1e-9
            meas tran l0 find v(BINL0) at=$&tend
            meas tran l1 find v(BINL1) at=$&tend
            meas tran l2 find v(BINL2) at=$&tend
            let binle = (l0 gt vh) + 2*(l1 gt vh) + 4*(l2 gt vh)
            let need = 1 + (binl gt 3.5)
            if abs(binle - binl) > 0.5
              echo case $j $offp $sd $late cycle $&k: BINL $&binl at CKR, $&binle at the end
              let nerr = nerr + 1
            end
            if abs(edges - need) > 0.5
              echo case $j $offp $sd $late cycle $&k: c_int $&edges for BINL $&binl
              let nerr = nerr + 1
            end
            if abs(binl - $want) > 0.5
              if abs(binl - $other) > 0.5
                echo case $j $offp $sd $late cycle $&k: BINL $&binl, neither $want nor $other
                let nerr = nerr + 1
              else
                let nm = $nmissed + 1
                set nmissed = "$&nm"
              end
            end
            let lag = (tr1 - tf)/tv
            echo case $j $offp $sd $late cycle $&k: bin $want binl $&binl lag_tv $&lag edges $&edges
          end
          let k = k + 1
        end
        let ne = $nberr + nerr
        set nberr = "$&ne"
        let nc = $ncases + 1
        set ncases = "$&nc"
      end
    end
  end
end
echo retimer_boundary_cases = $ncases
echo retimer_boundary_errors = $nberr
echo retimer_binl_missed = $nmissed
set toterr = "$nberr + $toterr"
let te = $toterr
set toterr = "$&te"
echo retimer_errors = $toterr
.endc
.end
