tramway-clock model bench: TDC sampling points and code sweep over the taps in use
* =====================================================================================================
* tdc_code.spice
* TDC tap positions and code against delay
* =====================================================================================================
* measure.py fills the @...@ fields. The sampling points and the sweep are those of
* benches/tdc/tdc_sweep.spice (CKVP at 333 MHz, FREFD 10 ps a cycle slower, codes read 1 ns after
* FREFD's rise). The sweep keeps that bench's 10 ps grid from -150 ps, so its thresholds fall on the
* same delays, but runs only from 40 ps before the first threshold predicted from the sampling
* points to 50 ps past the last.
.include @HEADER@
.include @NETLIST@
.param tv=3n dl=10p d0=-150p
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
let tf = tv + dl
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
save vdd ckvp frefd

* ---------------------------------------------------------------------------------------------------
* Sampling points
* ---------------------------------------------------------------------------------------------------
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
let step_ps = step*1e12
echo "step_ps = $&step_ps"

* ---------------------------------------------------------------------------------------------------
* Code against delay
* ---------------------------------------------------------------------------------------------------
* The first threshold lies near CKVP's mid-swing (0.515 ns) less the first sampling point at every
* corner (-95 ps predicted -96 at tt, -125 against -122 at ss_hot), and the sweep's thresholds run
* up to 4% wider apart than the sampling points.
let first = 0.515n - sp[0] - 40p
let d0 = -150p + dl*floor((first + 150p)/dl)
let last = first + 40p + 1.06*(sp[nt-1] - sp[0]) + 50p
let ncyc = floor((last - d0)/dl) + 1
if d0 + ncyc*dl > tv/2 - 300p
  echo "tdc: the span does not fit in CKVP's high time"
  quit 1
end
let t1 = 0.5n + tv + d0
let tstop = t1 + (ncyc - 1)*tf + 1.1n
let count[0] = ncyc
let count[1] = 0
let count[2] = d0
let count[3] = t1
let vdw = vref[0]
set vdv = "$&vdw"
set t1v = "$&t1"
alter @VFR[pulse] = [ 0 $vdv $t1v 30p 30p 1.47n 3.01n ]
tran 20p $&tstop
let ncyc = count[0]
let d0 = count[2]
let t1 = count[3]
let vh = vref[1]
echo "sweep_from_ps = $&d0"
echo "sweep_cycles = $&ncyc"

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
if code[0] > 0
  echo "tdc: the sweep starts past the first threshold"
  quit 1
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
let sp_ps = sp*1e12
let tau_ps = tau*1e12
let k = 0
while k < nt
  let ta = sp_ps[k]
  let tb = tau_ps[k]
  echo "tap $&k $&ta $&tb"
  let k = k + 1
end
.endc
.end
