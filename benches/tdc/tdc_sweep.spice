tdc bench: code against CKVP-to-FREFD delay, windowed reads and line power
* ==============================================================================
* tdc_sweep.spice
* TDC code sweep, windowed reads and power
* ==============================================================================

* CKVP at 333 MHz, FREFD 10 ps a cycle slower: the delay slides from d0. The ideal edges leave out
* the split's and the sense stages' response to the top's own edges: the codes' widths (DNL) are
* the model bench's TDC deck's (benches/model/tdc_code.spice); crossing_dnl_lsb is the lines' alone.
.param tv=3n dl=10p d0=-300p
VDD VDD 0 {vdd}
VCK CKVP 0 PULSE(0 {vdd} 0.5n 30p 30p {tv/2-30p} {tv})
VFR FREFD 0 PULSE(0 {vdd} {0.5n+tv+d0} 30p 30p {tv/2-30p} {tv+dl})
XT VDD 0 CKVP FREFD
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9
+ THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19
+ THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29
+ THERM30 THERM31 tdc
.options method=trap

.control
set num_threads=1

* constants and results live in the const plot: each tran opens a new plot
setplot const
let nt = 32
let m = nt/2
let tv = 3n
let dl = 10p
let d0 = -300p
let tf = tv + dl
let t1 = 0.5n + tv + d0
let sp = vector(nt)
let tau = vector(nt)
let vref = vector(2)
let count = vector(4)

* saved nets
let k = 0
while k <= m
  save xt.a$&k xt.b$&k
  let k = k + 1
end
let k = 0
while k < nt
  save therm$&k
  let k = k + 1
end
save vdd vdd#branch ckvp frefd

* ------------------------------------------------------------------------------
* Sampling points
* ------------------------------------------------------------------------------
* Read on the first CKVP edge, before FREFD's first rise: FA_i decides where a_i
* meets b_i, FB_i where stage i meets stage i+1 of one line.
tran 10p 3n
let vref[0] = v(vdd)[0]
let vref[1] = v(vdd)[0]/2
let i = 0
while i < m
  let ta = -1
  let tb = -1
  let j = i + 1
  meas tran ta when v(xt.a$&i)=v(xt.b$&i) cross=1 from=0.45n to=3n
  if i - 2*floor(i/2) = 0
    meas tran tb when v(xt.a$&i)=v(xt.a$&j) cross=1 from=0.45n to=3n
  else
    meas tran tb when v(xt.b$&i)=v(xt.b$&j) cross=1 from=0.45n to=3n
  end
  if ta < 0 or tb < 0
    echo "tdc: crossings of stage $&i not found"
    quit 1
  end
  let sp[2*i] = ta
  let sp[2*i+1] = tb
  let i = i + 1
end
let step = (sp[nt-1] - sp[0])/(nt-1)
let dnl = 0
let k = 0
while k < nt-1
  let e = abs((sp[k+1] - sp[k])/step - 1)
  if e > dnl
    let dnl = e
  end
  let k = k + 1
end
let step_ps = step*1e12
let crossing_dnl_lsb = dnl
let span_ps = nt*step_ps
let n6_800 = (1e12/0.8e9/6)/step_ps
let n6_700 = (1e12/0.7e9/6)/step_ps
let n6_600 = (1e12/0.6e9/6)/step_ps
echo "step_ps = $&step_ps"
echo "crossing_dnl_lsb = $&crossing_dnl_lsb"
echo "span_ps = $&span_ps"
echo "nt = $&nt"
echo "n6_800 = $&n6_800"
echo "n6_700 = $&n6_700"
echo "n6_600 = $&n6_600"

* ------------------------------------------------------------------------------
* Code against delay
* ------------------------------------------------------------------------------
* Each cycle's code is read 1 ns after FREFD's rise, while the sense stages hold;
* the sweep runs 150 ps past the last sampling point.
let ncyc = floor((sp[nt-1] - sp[0] + 150p - d0 + 150p)/dl)
if d0 + ncyc*dl > tv/2 - 300p
  echo "tdc: the span does not fit in CKVP's high time: raise tv"
  quit 1
end
let tstop = t1 + (ncyc - 1)*tf + 1.1n
let count[0] = ncyc
let count[1] = 0
tran 20p $&tstop
let ncyc = count[0]
let vh = vref[1]

let code = vector(ncyc)
let nbad = 0
let c = 0
while c < ncyc
  let ts = t1 + c*tf + 1n
  let n = 0
  let lead = 1
  let k = 0
  while k < nt
    meas tran bit find v(therm$&k) at=$&ts
    if bit > vh
      if lead = 1
        let n = n + 1
      else
        let nbad = nbad + 1
      end
    else
      let lead = 0
    end
    if bit > 0.4*vh and bit < 1.6*vh
      echo "tdc: THERM$&k at $&bit V in sweep cycle $&c"
      let count[1] = count[1] + 1
    end
    let k = k + 1
  end
  let code[c] = n
  if c > 0
    if n < code[c-1]
      let nbad = nbad + 1
    end
  end
  let c = c + 1
end

* tau[k]: the delay at which the code first passes k
let k = 0
while k < nt
  let tau[k] = 1
  let c = ncyc - 1
  while c >= 0
    if code[c] > k
      let tau[k] = d0 + c*dl - dl/2
    end
    let c = c - 1
  end
  if tau[k] > 0.5
    echo "tdc: code never passes $&k in the sweep"
    quit 1
  end
  let k = k + 1
end
let step_sweep_ps = (tau[nt-1] - tau[0])/(nt-1)*1e12
let offset_ps = tau[0]*1e12
let nonmono = nbad
let undefined_sweep = count[1]
echo "step_sweep_ps = $&step_sweep_ps"
echo "offset_ps = $&offset_ps"
echo "nonmono = $&nonmono"
echo "undefined_sweep = $&undefined_sweep"

* ------------------------------------------------------------------------------
* Windowed reads and power
* ------------------------------------------------------------------------------
* CKVP is low until a burst of three 0.8 GHz periods whose first rising edge
* comes 1 or 2 T_V before the sampled one; FREFD runs at 100 MHz, high 5 ns.
* Codes 3, 9 and 16 lie within 1.5 N6 at 0.8 GHz, the part of the span in use
* there: past CKVP's high time less the offset the falling edge is read.
* From FREFD's rise + 0.4 ns to + 4.5 ns the code must stay within one of the
* sweep's at that delay (its 10 ps grid leaves mid-bin only ~4 ps from an edge).
let vdw = vref[0]
set vdv = "$&vdw"
let count[0] = 0
let count[1] = 0
let count[2] = 0
let count[3] = 0
alter @VFR[pulse] = [ 0 $vdv 4n 30p 30p 4.97n 10n 0 ]
foreach place 0 1 2
  foreach early 1 2
    let kc = 2
    if $place = 1
      let kc = m - 1
    end
    if $place = 2
      let kc = m/2
    end
    let tvw = 1.25n
    let tfr = 14n
    let dw = (tau[kc] + tau[kc+1])/2
    let tb = tfr - dw - $early*tvw
    let tend = tfr + 6.5n
    alter @VCK[pulse] = [ 0 $vdv $&tb 30p 30p 595p 1.25n 3 ]
    tran 10p $&tend
    let kc = 2
    if $place = 1
      let kc = m - 1
    end
    if $place = 2
      let kc = m/2
    end
    let tfr = 14n
    let expect = kc + 1
    let vh = vref[1]
    foreach dt 0.4n 1n 4.5n
      let ts = tfr + $dt
      let n = 0
      let lead = 1
      let k = 0
      while k < nt
        meas tran bit find v(therm$&k) at=$&ts
        if bit > vh
          if lead = 1
            let n = n + 1
          end
        else
          let lead = 0
        end
        if bit > 0.4*vh and bit < 1.6*vh
          echo "tdc: THERM$&k at $&bit V at FREFD + $dt ($early T_V early, code $&expect)"
          let count[1] = count[1] + 1
        end
        let k = k + 1
      end
      if abs(n - expect) > count[3]
        let count[3] = abs(n - expect)
      end
      if abs(n - expect) > 1
        echo "tdc: windowed read $&n at FREFD + $dt, expected $&expect ($early T_V early)"
        let count[2] = count[2] + 1
      end
      let count[0] = count[0] + 1
    end
    if $place = 1 and $early = 2
      meas tran iw avg i(vdd) from=10n to=20n
      meas tran ii avg i(vdd) from=0 to=10n
      let p_window_uw = -iw*vref[0]*1e6
      let p_idle_uw = -ii*vref[0]*1e6
      echo "p_window_uw = $&p_window_uw"
      echo "p_idle_uw = $&p_idle_uw"
    end
  end
end
let window_reads = count[0]
let window_errors = count[2]
let undefined_window = count[1]
let window_dev_max = count[3]
echo "window_reads = $&window_reads"
echo "window_errors = $&window_errors"
echo "undefined_window = $&undefined_window"
echo "window_dev_max = $&window_dev_max"

* ungated line at 0.8 GHz, for comparison
alter @VCK[pulse] = [ 0 $vdv 0.5n 30p 30p 595p 1.25n 0 ]
alter @VFR[pulse] = [ 0 $vdv 0.6n 30p 30p 5n 10n 0 ]
tran 10p 21n
meas tran iav avg i(vdd) from=1n to=21n
let p_line_800_uw = -iav*vref[0]*1e6
echo "p_line_800_uw = $&p_line_800_uw"
.endc
.end
