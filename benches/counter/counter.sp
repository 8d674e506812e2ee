counter bench: highest CKV frequency that the 6-bit counter counts right, through its CKR capture
* CKV, CKVB: ideal complementary clocks, edges 8% of the period. RST is released before the first
* CKV edge (CKV, CKVB stand for the predictor's CKVD, CKVBD, which the counter and the retimer share).
* CKR is made as in the retimer: a dffr clocked on CKVB rising (CKV falling) samples a pulse every
* third period, then passes the NAND-NAND mux; so CKR rises about a clk->Q
* after every third CKV fall, tracking the counter's own delays at each corner.
* Capture j reads the count after CKV edge 3j: RV = (3j + 1) mod 64 (capture 0 is not judged: the
* bench's own CKR flop is still starting up). 70 edges pass every state
* and both carries into bit 5 (31 -> 32, 63 -> 0). Each frequency of the list must read every
* capture right; count_fmax_ghz is the highest frequency below which no capture was wrong.
.include ../../blocks/counter.spice
.param fck=1.6e9
.param tck={1/fck}
vdd VDD 0 {vdd}
vss VSS 0 0
vck CKV 0 pulse(0 {vdd} {2*tck} {0.08*tck} {0.08*tck} {0.42*tck} {tck})
vckb CKVB 0 pulse({vdd} 0 {2*tck} {0.08*tck} {0.08*tck} {0.42*tck} {tck})
vsel S 0 pulse(0 {vdd} {1.8*tck} {0.08*tck} {0.08*tck} {0.92*tck} {3*tck})
xfc S CKVB RST ckr0 ckr0b VDD VSS dffr
xm1 VDD ckr0 m1 VDD VSS nand2
xm2 m1 VDD CKR VDD VSS nand2
vrst RST 0 pwl(0 {vdd} {1*tck} {vdd} {1*tck+30p} 0)
* the counter has its own supply source, for its power (read at 0.8 GHz, CKR at a third of CKV)
vddc VDDC 0 {vdd}
xdut VDDC VSS CKV CKR RST RV0 RV1 RV2 RV3 RV4 RV5 counter
* the captured code as a number, for the checks
bcode code 0 v = (v(RV0) > {vdd/2} ? 1 : 0) + (v(RV1) > {vdd/2} ? 2 : 0) + (v(RV2) > {vdd/2} ? 4 : 0)
+ + (v(RV3) > {vdd/2} ? 8 : 0) + (v(RV4) > {vdd/2} ? 16 : 0) + (v(RV5) > {vdd/2} ? 32 : 0)
.control
set num_threads=1
* loop state in variables: each tran makes a new plot
set fmax = 0
set allok = 1
foreach f 0.8e9 1.0e9 1.2e9 1.4e9 1.6e9 1.8e9 2.0e9 2.2e9 2.4e9 2.6e9
  alterparam fck = $f
  reset
  let tstep = 1/(50*$f)
  let tstop = 73/$f
  tran $&tstep $&tstop
  let tck = 1/$f
  let nerr = 0
  let j = 1
  while j < 23
    * read capture j just before capture j + 1; a failed meas keeps its value, so clear it first
    let tj = (2 + 3*j + 2.9)*tck
    let cj = -1
    meas tran cj find v(code) at=$&tj
    let want = 3*j + 1 - 64*floor((3*j + 1)/64)
    if abs(cj - want) > 0.5
      let nerr = nerr + 1
    end
    let j = j + 1
  end
  let fghz = $f/1e9
  if fghz = 0.8
    let t1 = 10*tck
    let t2 = 70*tck
    meas tran ic avg i(vddc) from=$&t1 to=$&t2
    let counter_power_uw = -ic*v(VDDC)[0]*1e6
    echo counter_power_uw = $&counter_power_uw
  end
  echo count_errors at $&fghz GHz: $&nerr of 22
  if nerr > 0
    set allok = 0
  end
  if $allok > 0
    set fmax = "$&fghz"
  end
end
echo count_fmax_ghz = $fmax
.endc
.end
