tdc bench: code against CKVP-to-FREFD delay, step, DNL, span, N6 and line power
* Sweep: CKVP runs at 333 MHz (high 1.5 ns, longer than the span, so only its rising edge is in the line
* when FREFD samples, and low 1.5 ns, long enough for the line to settle back). FREFD runs 10 ps a cycle
* slower, so the CKVP-to-FREFD delay (pin to pin) slides from d0 = -150 ps by 10 ps a cycle. Each
* THERM[k] must turn on once, at the cycle whose delay first passes sampling point k, and stay on:
* that gives the code against delay on a 10 ps grid (offset_ps, nonmono, step_sweep_ps).
* The sampling points themselves are read from the lines on the first CKVP edge, which runs while FREFD
* is still low (flops precharged, as in use): FA_i decides where a_i meets b_i, FB_i where stage i meets
* stage i+1 (line A for even i, Abar for odd i), so step_ps and dnl_max_lsb come from those crossings
* without the grid. Then CKVP toggles at 0.8 GHz with FREFD at
* 100 MHz for the line's power, and stops (TDC_EN low) for the idle power.
.param tv=3n dl=10p d0=-150p
VDD VDD 0 {vdd}
VCK CKVP 0 PULSE(0 {vdd} 0.5n 30p 30p {tv/2-30p} {tv})
VFR FREFD 0 PULSE(0 {vdd} {0.5n+tv+d0} 30p 30p {tv/2-30p} {tv+dl})
XT VDD 0 CKVP FREFD THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9
+ THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19
+ THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29
+ THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 tdc
.options method=trap
.control
set num_threads=1
let nt = 36
let tv = 3n
let dl = 10p
let d0 = -150p
let tf = tv + dl
let t1 = 0.5n + tv + d0
* keep only what the figures need: the taps, the outputs, the supply current
let m = nt/2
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
* --- sampling points from the lines on the first CKVP edge (flops precharged)
tran 10p 3n
let vd = v(vdd)[0]
let vh = vd/2
let sp = vector(nt)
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
let dnl_max_lsb = dnl
echo "step_ps = $&step_ps"
echo "dnl_max_lsb = $&dnl_max_lsb"
* --- the sweep: from d0 to 150 ps past the last sampling point
let ncyc = floor((sp[nt-1] - sp[0] + 150p - d0 + 150p)/dl)
* past tv/2 (less the offset) CKVP's falling edge enters the line and the code rightly falls to 0
if d0 + ncyc*dl > tv/2 - 300p
  echo "tdc: the span does not fit in CKVP's high time: raise tv"
  quit 1
end
let tstop = t1 + (ncyc + 0.5)*tf
* each tran opens a new plot: figures of the first are carried in variables
set v_vd = "$&vd"
set v_step = "$&step_ps"
set v_dnl = "$&dnl_max_lsb"
tran 20p $&tstop
let vd = $v_vd
let vh = vd/2
let step_ps = $v_step
let dnl_max_lsb = $v_dnl
* --- code against delay: the sample at which each THERM[k] first turns on; it must never turn off
let tau = vector(nt)
let nbad = 0
let k = 0
let tfrom = t1 + 0.5n
while k < nt
  let tq = -1
  meas tran tq when v(therm$&k)=$&vh rise=1 from=$&tfrom
  if tq < 0
    echo "tdc: THERM$&k never turns on in the sweep"
    quit 1
  end
  let cyc = floor((tq - t1)/tf)
  let tau[k] = d0 + dl*cyc - dl/2
  let tfall = -1
  meas tran tfall when v(therm$&k)=$&vh fall=1 from=$&tq
  if tfall > 0
    echo "tdc: THERM$&k turns off again"
    let nbad = nbad + 1
  end
  if k > 0
    if tau[k] < tau[k-1]
      echo "tdc: THERM$&k turns on before the tap before it"
      let nbad = nbad + 1
    end
  end
  let k = k + 1
end
let step_sweep_ps = (tau[nt-1] - tau[0])/(nt-1)*1e12
let span_ps = nt*step_ps
let offset_ps = tau[0]*1e12
let nt_ = nt
let n6_800 = (1e12/0.8e9/6)/step_ps
let n6_700 = (1e12/0.7e9/6)/step_ps
let n6_600 = (1e12/0.6e9/6)/step_ps
let nonmono = nbad
echo "step_sweep_ps = $&step_sweep_ps"
echo "span_ps = $&span_ps"
echo "nt = $&nt_"
echo "offset_ps = $&offset_ps"
echo "n6_800 = $&n6_800"
echo "n6_700 = $&n6_700"
echo "n6_600 = $&n6_600"
echo "nonmono = $&nonmono"
* --- power: CKVP at 0.8 GHz, FREFD at 100 MHz; then idle (CKVP low, as with TDC_EN low).
set vdv = "$&vd"
alter @VCK[pulse] = [ 0 $vdv 0.5n 30p 30p 595p 1.25n ]
alter @VFR[pulse] = [ 0 $vdv 0.6n 30p 30p 5n 10n ]
tran 10p 21n
meas tran iav avg i(vdd) from=1n to=21n
let p_line_800_uw = -iav*v(vdd)[0]*1e6
echo "p_line_800_uw = $&p_line_800_uw"
alter @VCK[pulse] = [ 0 0 0.5n 30p 30p 595p 1.25n ]
tran 10p 21n
meas tran iav0 avg i(vdd) from=1n to=21n
let p_idle_uw = -iav0*v(vdd)[0]*1e6
echo "p_idle_uw = $&p_idle_uw"
.endc
.end
