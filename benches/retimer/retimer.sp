retimer bench: CKR from FREFD at every FREF position across one DCO period, at 0.8 and 0.6 GHz
* CKV, CKVB: ideal complementary clocks, edges 8% of T_V, standing for the predictor's CKVD, CKVBD.
* Frame: the sampler decides FREFD + tfr against the phases of which CKVD is one (tfr = its clock
* buffer plus the CKVD buffer, 285 ps at tt, from the frame bench), so here FREF's time is FREFD + tfr.
* FREFD: 100 MHz, 50% duty, period 10 ns + T_V/24, so FREFD + tfr slides through one DCO period in
* 24 reference cycles, at 1/48 + k/24 of T_V after a CKV rising edge (each >= T_V/48 from a border).
* BIN: an ideal sampler, the sixth of T_V in which FREFD + tfr rose, valid 0.3 ns after FREFD rose.
* Each cycle k (the first two skipped: the retimer has no reset) is judged on:
*   one CKR rise between FREFD k and FREFD k+1 (no skip, no double);
*   the CKV rising edges between FREFD + tfr and CKR: 1 for BINL 0..3, 2 for BINL 4, 5 (c_int);
*   BINL at the CKR rise equal to the BIN of that FREFD edge; the lag CKR - FREFD, in T_V;
*   the counter (same CKV, captured by this CKR): RV_k - RV_k-1 = n_k + c_int(BINL_k) - c_int(BINL_k-1)
*   mod 64, with n_k the CKV rising edges between FREF k-1 and FREF k (the phase detector's sum).
* Prints per frequency: retimer_errors_<MHz>, lag_min_tv_<MHz>, lag_max_tv_<MHz>, and
* cint_bin<b>_<MHz> (the edges counted, the same in every cycle of that bin, else -1).
.include ../../blocks/retimer.spice
.include ../../blocks/counter.spice
.param fck=0.8e9
.param tv={1/fck}
.param trc={0.08*tv}
.param trf=50p
.param tdc=1n
.param per={10n + tv/24}
.param tfr=285p
.param tdf={tdc + trc/2 - trf/2 + (2 + 1/48)*tv - tfr}
vdd VDD 0 {vdd}
vss VSS 0 0
vck CKV 0 pulse(0 {vdd} {tdc} {trc} {trc} {tv/2-trc} {tv})
vckb CKVB 0 pulse({vdd} 0 {tdc} {trc} {trc} {tv/2-trc} {tv})
vfr FREFD 0 pulse(0 {vdd} {tdf} {trf} {trf} {per/2-trf} {per})
* ideal sampler: k = the last FREFD edge at least 0.3 ns ago; bin = floor(6 frac(1/48 + k/24))
bbin binv 0 v = floor(6*((1/48 + floor((time - tdf - 0.3n)/per)/24)
+ - floor(1/48 + floor((time - tdf - 0.3n)/per)/24)))
bb0 b0s 0 v = vdd*(v(binv) - 2*floor(v(binv)/2))
bb1 b1s 0 v = vdd*(floor(v(binv)/2) - 2*floor(v(binv)/4))
bb2 b2s 0 v = vdd*floor(v(binv)/4)
* 20 ps edges on the bin lines
rb0 b0s BIN0 1k
rb1 b1s BIN1 1k
rb2 b2s BIN2 1k
cb0 BIN0 0 20f
cb1 BIN1 0 20f
cb2 BIN2 0 20f
xdut VDD VSS FREFD CKV CKVB BIN0 BIN1 BIN2 CKR BINL0 BINL1 BINL2 retimer
vrst RST 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
xcnt VDD VSS CKV CKR RST RV0 RV1 RV2 RV3 RV4 RV5 counter
bcode code 0 v = (v(RV0) > vdd/2 ? 1 : 0) + (v(RV1) > vdd/2 ? 2 : 0) + (v(RV2) > vdd/2 ? 4 : 0)
+ + (v(RV3) > vdd/2 ? 8 : 0) + (v(RV4) > vdd/2 ? 16 : 0) + (v(RV5) > vdd/2 ? 32 : 0)
.control
set num_threads=1
set toterr = 0
foreach f 0.8e9 0.6e9
  alterparam fck = $f
  reset
  let tstep = 1/(50*$f)
  let tstop = 27*(10e-9 + 1/(24*$f)) + 4e-9
  tran $&tstep $&tstop
  let tv = 1/$f
  let per = 10e-9 + tv/24
  let trc = 0.08*tv
  let tdc = 1e-9
  let tc0 = tdc + trc/2
  let tfr = 285e-12
  let tf0 = tc0 + (2 + 1/48)*tv - tfr
  let vh = 0.5*v(VDD)[0]
  let nerr = 0
  let lagmin = 99
  let lagmax = 0
  * per-bin edge counts: -2 = not seen yet, -1 = not the same in every cycle
  let c0 = -2
  let c1 = -2
  let c2 = -2
  let c3 = -2
  let c4 = -2
  let c5 = -2
  let rvp = -1
  let cp = -1
  let k = 2
  while k < 26
    let tf = tf0 + k*per
    let tfn = tf + per
    let ph = 1/48 + k/24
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
      let rvp = -1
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
        let nerr = nerr + 1
      end
      if abs(edges - want) > 0.5
        let nerr = nerr + 1
      end
      if lag < lagmin
        let lagmin = lag
      end
      if lag > lagmax
        let lagmax = lag
      end
      * counter capture, read 1 ns after the CKR rise
      let trd = tr1 + 1e-9
      let rv = -1
      meas tran rv find v(code) at=$&trd
      let cint = 1 + (binl gt 3.5)
      let nk = ceil((tf + tfr - tc0)/tv) - ceil((tf + tfr - per - tc0)/tv)
      let drv = rv - rvp
      if drv < 0
        let drv = drv + 64
      end
      if rvp > -1
        if abs(drv - (nk + cint - cp)) > 0.5
          echo cycle $&k: counter step $&drv, expected $&nk + $&cint - $&cp
          let nerr = nerr + 1
        end
      end
      let rvp = rv
      let cp = cint
      echo cycle $&k: bin $&bin binl $&binl lag_tv $&lag edges $&edges rv $&rv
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
  let fm = $f/1e6
  echo retimer_errors_$&fm = $&nerr
  echo lag_min_tv_$&fm = $&lagmin
  echo lag_max_tv_$&fm = $&lagmax
  echo cint_bin0_$&fm = $&c0
  echo cint_bin1_$&fm = $&c1
  echo cint_bin2_$&fm = $&c2
  echo cint_bin3_$&fm = $&c3
  echo cint_bin4_$&fm = $&c4
  echo cint_bin5_$&fm = $&c5
end
.endc
.end
