frame bench: predictor, retimer and counter in one timing frame, FREF slid across one DCO period
* Ideal ring phases P0..P5 (30 ps edges, P_k rising at t0 + k T_V/6), the real predictor (sampler,
* SEL mux, dummy mux, CKVD/CKVBD), retimer (on CKVD/CKVBD) and counter (counting CKVD), connected as
* at the top. FREF (100 MHz, 50% duty, 50 ps edges) is two stacked pulse trains of period
* 20 ns + T_V/24, so it holds each position for two reference cycles and steps T_V/24 between
* positions: 25 positions (one DCO period and back into the first sixth), 50 cycles, starting 1/48 T_V
* after P0. RST is released while CKVD is low (T_V/4 + 0.5 ns before the CKVD rise of the P0 edge at
* t0; a dffr released while its clock is high comes up with Q = 1), so the counter holds the number
* of P0 rising edges from t0 on that have reached it.
* Each cycle k (cycle 0 not judged: the retimer has no reset) is judged on:
*   exactly one CKR rise between FREFD k and FREFD k+1;
*   BINL at that CKR rise equal to BIN (read 4.5 ns after FREFD rises, before the sampler clears it);
*   the counter's step between captures, mod 64: RV_k - RV_(k-1) = n_k + c(BINL_k) - c(BINL_(k-1)),
*   c = 1 for BINL 0..3, 2 for 4, 5; n_k = M_k - M_(k-1), M_k the last P0 edge before FREF in the
*   sampler's frame: FREF is taken where the sampler's clock cks sees it, less the replica delay
*   P0 -> pd0, rounded to the P0 edge consistent with the bin the sampler reported.
* c_int found, per bin: RV_k - (M_k + 1) mod 64, the CKVD rising edges counted between FREF (in the
* sampler's frame) and the capture at CKR (-1: not the same in every cycle of that bin).
* retimer margin: for the first-stage flop the bin selects, the time from its delayed FREFD (fdd, the
* flop's D) to the nearest falling edge of its local clock (ckb, where a rising D is taken), before
* or after.
* frame offset: (fdd - the last CKVD-flop ckb fall) - (cks - the last pd0 rise), wrapped to +-T_V/2.
* Prints, per frequency <MHz>: frame_errors_<MHz>, cint_b0_<MHz>..cint_b5_<MHz>, ckr_lag_min_tv_<MHz>,
* ckr_lag_max_tv_<MHz> (CKR - FREFD), retimer_margin_ps_<MHz>, frame_offset_ps_<MHz> (mean), and
* frame_errors (all frequencies).
.param fck=0.8e9
.param tv={1/fck}
.param t0=3n
.param tpe=30p
.param trf=50p
.param dtf={tv/24}
.param tf0={t0 + 3n + tv/48}
vdd VDD 0 {vdd}
vp0 P0 0 pulse(0 {vdd} {t0 - tv}          {tpe} {tpe} {tv/2 - tpe} {tv})
vp1 P1 0 pulse(0 {vdd} {t0 - tv + tv/6}   {tpe} {tpe} {tv/2 - tpe} {tv})
vp2 P2 0 pulse(0 {vdd} {t0 - tv + 2*tv/6} {tpe} {tpe} {tv/2 - tpe} {tv})
vp3 P3 0 pulse(0 {vdd} {t0 - tv + 3*tv/6} {tpe} {tpe} {tv/2 - tpe} {tv})
vp4 P4 0 pulse(0 {vdd} {t0 - tv + 4*tv/6} {tpe} {tpe} {tv/2 - tpe} {tv})
vp5 P5 0 pulse(0 {vdd} {t0 - tv + 5*tv/6} {tpe} {tpe} {tv/2 - tpe} {tv})
* FREF: cycle c = 2p + i rises at tf0 + c 10 ns + p T_V/24
vf0 FREF fa pulse(0 {vdd} {tf0}       {trf} {trf} {5n - trf} {20n + dtf})
vf1 fa 0    pulse(0 {vdd} {tf0 + 10n} {trf} {trf} {5n - trf} {20n + dtf})
vs0 SEL0 0 0
vs1 SEL1 0 0
vs2 SEL2 0 0
ven TDC_EN 0 {vdd}
vrst RST 0 pwl(0 {vdd} {t0 - tv/4 + 0.5n} {vdd} {t0 - tv/4 + 0.53n} 0)
xp VDD 0 P0 P1 P2 P3 P4 P5 FREF SEL0 SEL1 SEL2 TDC_EN BIN0 BIN1 BIN2 CKVP FREFD CKVD CKVBD predictor
xr VDD 0 FREFD CKVD CKVBD BIN0 BIN1 BIN2 CKR BINL0 BINL1 BINL2 retimer
xc VDD 0 CKVD CKR RST RV0 RV1 RV2 RV3 RV4 RV5 counter
* the TDC's input inverters on CKVP and FREFD
xlc CKVP ckl VDD 0 inv m=4
xlf FREFD frl VDD 0 inv m=4
cckl ckl 0 4f
cfrl frl 0 4f
* top-level wires: CKVD, CKVBD as CKV (5 fF); FREFD (TDC, retimer); BIN (retimer, logic); CKR
cw_ckvd CKVD 0 5f
cw_ckvbd CKVBD 0 5f
cw_frefd FREFD 0 3f
cw_bin0 BIN0 0 3f
cw_bin1 BIN1 0 3f
cw_bin2 BIN2 0 3f
cw_ckr CKR 0 3f
bcode code 0 v = (v(RV0) > {vdd/2} ? 1 : 0) + (v(RV1) > {vdd/2} ? 2 : 0) + (v(RV2) > {vdd/2} ? 4 : 0)
+ + (v(RV3) > {vdd/2} ? 8 : 0) + (v(RV4) > {vdd/2} ? 16 : 0) + (v(RV5) > {vdd/2} ? 32 : 0)
.options method=trap
.control
set num_threads=1
set toterr = 0
foreach f 0.8e9 0.6e9 1.2e9
  alterparam fck = $f
  reset
  let tv = 1/$f
  let tstep = tv/50
  let t0 = 3e-9
  let dtf = tv/24
  let tf0 = t0 + 3e-9 + tv/48
  let tstop = tf0 + 50*10e-9 + 25*dtf + 3e-9
  tran $&tstep $&tstop 0 $&tstep
  let vh = 0.5*v(VDD)[0]
  * replica delay P0 -> pd0 (rising), at the fourth P0 edge
  let tpa = t0 + 3*tv
  meas tran tp0r when v(P0)=$&vh rise=1 from=$&tpa
  meas tran tpd0r when v(xp.pd0)=$&vh rise=1 from=$&tp0r
  let dpd = tpd0r - tp0r
  let nerr = 0
  let lagmin = 99
  let lagmax = 0
  let margin = 1
  let offsum = 0
  let offn = 0
  let c0 = -2
  let c1 = -2
  let c2 = -2
  let c3 = -2
  let c4 = -2
  let c5 = -2
  let rvp = -1
  let mp = 0
  let cp = 0
  let k = 1
  while k < 50
    let tf = tf0 + k*10e-9 + floor(k/2)*dtf
    let tfn = tf + 10e-9
    let tfd = 0
    let tfdn = 0
    meas tran tfd when v(FREFD)=$&vh rise=1 from=$&tf
    meas tran tfdn when v(FREFD)=$&vh rise=1 from=$&tfn
    let tcks = 0
    meas tran tcks when v(xp.cks)=$&vh rise=1 from=$&tfd
    * BIN before FREFD falls: the sampler clears it while FREFD is low
    let tb = tfd + 4.5e-9
    meas tran b0 find v(BIN0) at=$&tb
    meas tran b1 find v(BIN1) at=$&tb
    meas tran b2 find v(BIN2) at=$&tb
    let bin = (b0 gt vh) + 2*(b1 gt vh) + 4*(b2 gt vh)
    * CKR: exactly one rise in [FREFD k, FREFD k+1)
    let tr1 = 0
    let tr2 = 0
    meas tran tr1 when v(CKR)=$&vh rise=1 from=$&tfd
    meas tran tr2 when v(CKR)=$&vh rise=2 from=$&tfd
    if tr1 > tfdn
      let tr1 = 0
    end
    if tr1 < tfd
      let tr1 = 0
    end
    if tr1 = 0
      echo cycle $&k: no CKR
      let nerr = nerr + 1
      let rvp = -1
    else
      if tr2 > tr1
        if tr2 < tfdn
          echo cycle $&k: CKR doubled
          let nerr = nerr + 1
        end
      end
      let lag = (tr1 - tfd)/tv
      if lag < lagmin
        let lagmin = lag
      end
      if lag > lagmax
        let lagmax = lag
      end
      meas tran l0 find v(BINL0) at=$&tr1
      meas tran l1 find v(BINL1) at=$&tr1
      meas tran l2 find v(BINL2) at=$&tr1
      let binl = (l0 gt vh) + 2*(l1 gt vh) + 4*(l2 gt vh)
      if abs(binl - bin) > 0.5
        echo cycle $&k: BINL $&binl BIN $&bin
        let nerr = nerr + 1
      end
      * sampler frame: the P0 edge M_k last before FREF, consistent with the bin
      let xs = (tcks - dpd - t0)/tv
      let mk = floor(xs - (bin + 0.5)/6 + 0.5)
      let trd = tr1 + 1e-9
      let rv = -1
      meas tran rv find v(code) at=$&trd
      let ci = rv - mk - 1
      let ci = ci - 64*floor(ci/64)
      let cint = 1 + (binl gt 3.5)
      if rvp > -1
        let drv = rv - rvp
        let drv = drv - 64*floor(drv/64)
        let want = mk - mp + cint - cp
        let want = want - 64*floor(want/64)
        if abs(drv - want) > 0.5
          echo cycle $&k: counter step $&drv expected $&want
          let nerr = nerr + 1
        end
      end
      let rvp = rv
      let mp = mk
      let cp = cint
      * retimer margin at the selected first-stage flop; frame offset against the sampler
      let td = 0
      meas tran td when v(xr.fdd)=$&vh rise=1 from=$&tfd
      let tw = td - tv
      let ta = 0
      let tq = 0
      if cint = 1
        if binl gt 1.5
          meas tran ta when v(xr.xfq1.ckb)=$&vh fall=1 from=$&tw
        else
          meas tran ta when v(xr.xfp1.ckb)=$&vh fall=1 from=$&tw
        end
      else
        meas tran ta when v(xr.xfp1.ckb)=$&vh fall=1 from=$&tw
      end
      if ta < td
        let tb2 = td - ta
        let ta2 = ta + tv - td
      else
        let ta2 = ta - td
        let tb2 = td - ta + tv
      end
      let mg = ta2
      if tb2 < mg
        let mg = tb2
      end
      if mg < margin
        let margin = mg
      end
      meas tran tq when v(xr.xfq1.ckb)=$&vh fall=1 from=$&tw
      let pr = td - tq
      if pr < 0
        let pr = pr + tv
      end
      let twp = tcks - tv
      let tpl = 0
      meas tran tpl when v(xp.pd0)=$&vh rise=1 from=$&twp
      let ps = tcks - tpl
      if ps < 0
        let ps = ps + tv
      end
      let off = pr - ps
      let off = off - tv*floor(off/tv + 0.5)
      let offsum = offsum + off
      let offn = offn + 1
      echo cycle $&k: bin $&bin binl $&binl lag_tv $&lag rv $&rv m $&mk cint $&ci margin_ps $&mg off_ps $&off
      if bin = 0
        if c0 = -2
          let c0 = ci
        end
        if c0 <> ci
          let c0 = -1
        end
      end
      if bin = 1
        if c1 = -2
          let c1 = ci
        end
        if c1 <> ci
          let c1 = -1
        end
      end
      if bin = 2
        if c2 = -2
          let c2 = ci
        end
        if c2 <> ci
          let c2 = -1
        end
      end
      if bin = 3
        if c3 = -2
          let c3 = ci
        end
        if c3 <> ci
          let c3 = -1
        end
      end
      if bin = 4
        if c4 = -2
          let c4 = ci
        end
        if c4 <> ci
          let c4 = -1
        end
      end
      if bin = 5
        if c5 = -2
          let c5 = ci
        end
        if c5 <> ci
          let c5 = -1
        end
      end
    end
    let k = k + 1
  end
  let fm = $f/1e6
  let mgps = margin*1e12
  let offps = 1e12*offsum/offn
  let dpdps = dpd*1e12
  echo replica_delay_ps_$&fm = $&dpdps
  echo frame_errors_$&fm = $&nerr
  echo cint_b0_$&fm = $&c0
  echo cint_b1_$&fm = $&c1
  echo cint_b2_$&fm = $&c2
  echo cint_b3_$&fm = $&c3
  echo cint_b4_$&fm = $&c4
  echo cint_b5_$&fm = $&c5
  echo ckr_lag_min_tv_$&fm = $&lagmin
  echo ckr_lag_max_tv_$&fm = $&lagmax
  echo retimer_margin_ps_$&fm = $&mgps
  echo frame_offset_ps_$&fm = $&offps
  set toterr = "$&nerr + $toterr"
  let te = $toterr
  set toterr = "$&te"
end
echo frame_errors = $toterr
.endc
.end
