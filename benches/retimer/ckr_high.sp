retimer bench: CKR's high and low times with FREFD's fall swept over a DCO period
* ------------------------------------------------------------------------------------------------
* ckr_high.sp
* CKR's high and low times against FREFD's
* ------------------------------------------------------------------------------------------------
* Clocks, sampler and loads as benches/retimer/retimer.sp. FREFD's period is (nper + 1/np) T_V, so
* its rise slides over np positions of a DCO period, and its high time is 5 ns + (jh/nh - 1/2) T_V,
* so over the nh runs its fall lands at every position against its rise. The bin latches hold the
* rise's path through the fall, so only the rise is protected from a first flop's aperture.
* FREFD's low time stays above path F's fall lag here: a shorter one lets the select move to
* path F at the next FREFD rise while that path's output is still high, and CKR then carries a
* runt pulse.
* Each cycle from the third on is judged on one CKR rise and one CKR fall between two FREFD rises.
* From the lags of CKR's edges behind FREFD's (dlag = fall lag - rise lag, in T_V) it gives CKR's
* high and low times for a FREFD 5 ns high and 5 ns low at that frequency:
*   high = 5 ns + dlag T_V,  low = 5 ns - dlag_next T_V  (dlag_next: this fall to the next rise)
.include ../../blocks/retimer.spice
.param fck=0.8e9
.param np=24
.param nh=8
.param jh=0
.param tv={1/fck}
.param trc={0.08*tv}
.param trf=50p
.param tdc=1n
.param tbin=0.3n
.param tclr=150p
.param nper={floor(10n*fck + 0.5)}
.param per={(nper + 1/np)*tv}
.param thi={5n + (jh/nh - 0.5)*tv}
.param tfr=285p
.param ph0={0.5/np}
.param tdf={tdc + trc/2 - trf/2 + (2 + ph0)*tv - tfr}
.csparam vddc={vdd}
vdd VDD 0 {vdd}
vddr VDDR 0 {vdd}
vss VSS 0 0
vck CKV 0 pulse(0 {vdd} {tdc} {trc} {trc} {tv/2-trc} {tv})
vckb CKVB 0 pulse({vdd} 0 {tdc} {trc} {trc} {tv/2-trc} {tv})
vfr FREFD 0 pulse(0 {vdd} {tdf} {trf} {trf} {thi-trf} {per})

* ideal sampler, 6 from tclr after FREFD falls to tbin after it rises
bcyc cyc 0 v = floor((time - tdf)/per)
bsix six 0 v = floor(6*((ph0 + v(cyc)/np) - floor(ph0 + v(cyc)/np)))
bbin binv 0 v = (time - tdf - v(cyc)*per >= tbin) && (time - tdf - v(cyc)*per < thi + tclr) ? v(six) : 6
bb0 b0s 0 v = vdd*(v(binv) - 2*floor(v(binv)/2))
bb1 b1s 0 v = vdd*(floor(v(binv)/2) - 2*floor(v(binv)/4))
bb2 b2s 0 v = vdd*floor(v(binv)/4)
rb0 b0s BIN0 1k
rb1 b1s BIN1 1k
rb2 b2s BIN2 1k
cb0 BIN0 0 20f
cb1 BIN1 0 20f
cb2 BIN2 0 20f

xdut VDDR VSS FREFD CKV CKVB BIN0 BIN1 BIN2 CKR BINL0 BINL1 BINL2 retimer

* CKR loads as at the top
xckrl CKR ckrl VDD VSS inv m=2
cckr CKR 0 4f
.options method=trap
.control
set num_threads=1

* tfr and the sampler's decision time at this corner, as retimer.sp
let vhalf = 0.5*vddc
tran 10p 16n
meas tran tfa when v(FREFD)=$&vhalf rise=1
meas tran tfb when v(xdut.fdd)=$&vhalf rise=1 from=$&tfa
let tfr = tfb - tfa
alterparam tfr = $&tfr
set tfrs = "$&tfr"
let tbin = 0.6e-9
if vddc < 1.75
  let tbin = 0.83e-9
end
if vddc > 1.85
  let tbin = 0.47e-9
end
alterparam tbin = $&tbin
setplot const

set toterr = 0
foreach fv 0.45e9 0.8e9
  alterparam fck = $fv
  set dmin = 99
  set dmax = -99
  set dnmax = -99
  set nerr = 0
  foreach jh 0 1 2 3 4 5 6 7
    alterparam jh = $jh
    reset
    let tv = 1/$fv
    let nper = floor(10e-9*$fv + 0.5)
    let per = (nper + 1/24)*tv
    let thi = 5e-9 + ($jh/8 - 0.5)*tv
    let tstep = tv/50
    let tstop = 27*per + 4e-9
    tran $&tstep $&tstop
    let tv = 1/$fv
    let nper = floor(10e-9*$fv + 0.5)
    let per = (nper + 1/24)*tv
    let thi = 5e-9 + ($jh/8 - 0.5)*tv
    let trc = 0.08*tv
    let tc0 = 1e-9 + trc/2
    let tfr = $tfrs
    let tf0 = tc0 + (2 + 0.5/24)*tv - tfr
    let vh = 0.5*vddc
    let dlo = $dmin
    let dhi = $dmax
    let dnhi = $dnmax
    let nbad = $nerr
    let k = 2
    while k < 26
      let tf = tf0 + k*per
      let tfn = tf + per
      let tr1 = 0
      let tr2 = 0
      let tq1 = 0
      let tq2 = 0
      let tn1 = 0
      meas tran tr1 when v(CKR)=$&vh rise=1 from=$&tf
      meas tran tr2 when v(CKR)=$&vh rise=2 from=$&tf
      meas tran tq1 when v(CKR)=$&vh fall=1 from=$&tr1
      meas tran tq2 when v(CKR)=$&vh fall=2 from=$&tr1
      meas tran tn1 when v(CKR)=$&vh rise=1 from=$&tfn
      if tr1 > tfn
        let tr1 = 0
      end
      if tr1 = 0
        echo run $jh cycle $&k: no CKR rise
        let nbad = nbad + 1
      else
        if tr2 > tf
          if tr2 < tfn
            echo run $jh cycle $&k: CKR doubled
            let nbad = nbad + 1
          end
        end
        if tq1 > tfn
          let tq1 = 0
        end
        if tn1 < tfn
          let tq1 = 0
        end
        if tq1 = 0
          echo run $jh cycle $&k: no CKR fall, or no next rise
          let nbad = nbad + 1
        else
          if tq2 > tq1
            if tq2 < tn1
              echo run $jh cycle $&k: CKR fell twice
              let nbad = nbad + 1
            end
          end
          let dl = ((tq1 - tf - thi) - (tr1 - tf))/tv
          let dn = ((tq1 - tf - thi) - (tn1 - tfn))/tv
          echo run $jh cycle $&k: dlag_tv $&dl dlag_next_tv $&dn
          if dl < dlo
            let dlo = dl
          end
          if dl > dhi
            let dhi = dl
          end
          if dn > dnhi
            let dnhi = dn
          end
        end
      end
      let k = k + 1
    end
    set dmin = "$&dlo"
    set dmax = "$&dhi"
    set dnmax = "$&dnhi"
    set nerr = "$&nbad"
  end
  let fm = floor($fv/1e6 + 0.5)
  let tvns = 1e9/$fv
  let hmin = 5 + $dmin*tvns
  let lmin = 5 - $dnmax*tvns
  echo ckr_errors_$&fm = $nerr
  echo ckr_dlag_min_tv_$&fm = $dmin
  echo ckr_dlag_max_tv_$&fm = $dmax
  echo ckr_dlag_next_max_tv_$&fm = $dnmax
  echo ckr_high_min_ns_$&fm = $&hmin
  echo ckr_low_min_ns_$&fm = $&lmin
  set toterr = "$nerr + $toterr"
  let te = $toterr
  set toterr = "$&te"
end
echo ckr_errors = $toterr
.endc
.end
