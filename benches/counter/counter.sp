counter bench: highest CKV frequency that the 6-bit counter counts right, through its CKR capture
* ============================================================================
* counter.sp
* Counter count and capture against CKV frequency
* ============================================================================
* CKV and CKVB are ideal complementary clocks with edges 8% of the period, standing for the
* predictor's CKVD and CKVBD. RST is released with CKV low, before its first rise (rise 0).
* CKR is a flop on CKVB rising (the counter's own capture flop) and four inverters, so it tracks
* the corner and comes about as late after the CKV fall as the retimer's (210 against 218 ps at
* 1.4 GHz, tt). A pulse every third period makes every capture follow a rise 3j: capture j reads
* RV = (3j + 1) mod 64, and capture 21 follows rise 63, the full ripple. Each capture is judged
* against the CKV rises before its own CKR rise, read just before the next CKR rise. Capture 0 is
* not judged because the CKR flop has no reset. The sweep stops at the first frequency with an
* error.
.include ../../blocks/counter.spice
.param fck=1.6e9
.param tck={1/fck}

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0
* the counter's own source, for its supply current
vddc VDDC 0 {vdd}

* clocks and reset
vck CKV 0 pulse(0 {vdd} {2*tck} {0.08*tck} {0.08*tck} {0.42*tck} {tck})
vckb CKVB 0 pulse({vdd} 0 {2*tck} {0.08*tck} {0.08*tck} {0.42*tck} {tck})
vsel SELB 0 pulse({vdd} 0 {1.8*tck} {0.08*tck} {0.08*tck} {0.92*tck} {3*tck})
vrst RST 0 pwl(0 {vdd} {1*tck} {vdd} {1*tck+30p} 0)

* CKR as the retimer makes it
xfc SELB CKVB CKV ckr0 VDD VSS cnt_cap
xb1 ckr0 ckr1 VDD VSS cnt_inv
xb2 ckr1 ckr2 VDD VSS cnt_inv
xb3 ckr2 ckr3 VDD VSS cnt_inv
xb4 ckr3 CKR VDD VSS cnt_inv

xdut VDDC VSS CKV CKR RST RV0 RV1 RV2 RV3 RV4 RV5 counter

* captured code as a number
bcode code 0 v = (v(RV0) > {vdd/2} ? 1 : 0) + (v(RV1) > {vdd/2} ? 2 : 0) + (v(RV2) > {vdd/2} ? 4 : 0)
+ + (v(RV3) > {vdd/2} ? 8 : 0) + (v(RV4) > {vdd/2} ? 16 : 0) + (v(RV5) > {vdd/2} ? 32 : 0)

.control
set num_threads=1
* loop state lives in variables because each tran makes a new plot
set fmax = 0
set allok = 1
foreach f 0.4e9 0.8e9 1.2e9 1.4e9 1.6e9 1.8e9 2.0e9 2.2e9 2.4e9 2.6e9
  alterparam fck = $f
  reset
  let tstep = 1/(50*$f)
  let tstop = 76/$f
  tran $&tstep $&tstop
  let tck = 1/$f
  let vh = v(VDD)[0]/2
  let fghz = $f/1e9

  * captures
  let nerr = 0
  let tcp = -1
  meas tran tcp when v(CKR)=$&vh rise=2
  let j = 3
  while j < 25
    let tcn = -1
    meas tran tcn when v(CKR)=$&vh rise=$&j
    * the CKV rises before the capture, then RV just before the next one
    let tj = tcn - 0.05*tck
    if tcn < 0
      let tj = tcp + 2.9*tck
    end
    let cj = -1
    meas tran cj find v(code) at=$&tj
    let rises = floor((tcp - 2.04*tck)/tck) + 1
    let want = rises - 64*floor(rises/64)
    if abs(cj - want) > 0.5
      let nerr = nerr + 1
      echo capture at $&tcp: RV $&cj, want $&want
    end
    let tcp = tcn
    let j = j + 1
  end
  echo count_errors at $&fghz GHz: $&nerr of 22

  * full ripple at rise 63, and the margin to bit 5's capture tap
  let te = (2 + 63)*tck + 0.04*tck
  let tr5 = -1
  let tcr = -1
  let tc5 = -1
  let trv = -1
  meas tran tr5 when v(xdut.s5)=$&vh rise=1 from=$&te
  meas tran tcr when v(CKR)=$&vh rise=1 from=$&te
  meas tran tc5 when v(xdut.ckr_p2)=$&vh rise=1 from=$&te
  let trv5 = -1
  meas tran trv when v(RV0)=$&vh fall=1 from=$&tcr
  meas tran trv5 when v(RV5)=$&vh fall=1 from=$&tcr
  if tr5 > 0 & tc5 > 0
    let ripple_ps = (tr5 - te)*1e12
    let margin_ps = (tc5 - tr5)*1e12
    echo ripple at $&fghz GHz: $&ripple_ps ps, bit 5 capture margin $&margin_ps ps
  else
    echo ripple at $&fghz GHz: no edge
    let nerr = nerr + 1
  end

  if fghz = 0.8
    let t1 = 10*tck
    let t2 = 70*tck
    let ic = 0
    meas tran ic avg i(vddc) from=$&t1 to=$&t2
    let counter_current_ua = -ic*1e6
    let counter_power_uw = -ic*v(VDDC)[0]*1e6
    echo counter_current_ua = $&counter_current_ua
    echo counter_power_uw = $&counter_power_uw
    * RV0 and RV5 both fall at the capture that follows rise 63
    if trv > 0 & trv5 > 0
      let rv0_delay_ps = (trv - tcr)*1e12
      let rv5_delay_ps = (trv5 - tcr)*1e12
      echo rv0_delay_ps = $&rv0_delay_ps
      echo rv5_delay_ps = $&rv5_delay_ps
    end
  end

  if nerr > 0
    set allok = 0
  end
  if $allok > 0
    set fmax = "$&fghz"
  else
    break
  end
end
echo count_fmax_ghz = $fmax
.endc
.end
