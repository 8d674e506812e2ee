bias bench: operating point, filter corner, start-up from EN, power-up and the second point
* =====================================================================================================
* bias.sp
* Bias settling, filter and start-up with tail stand-ins
* =====================================================================================================
* The ring's six tails load VBN and VBP, with drains held where the running ring keeps them (N drain
* 0.3 V, P drain VDD - 0.3 V). benches/bias/bias_dco.sp repeats the start-up runs with the DCO itself.
.include ../../blocks/bias.spice

.param vstart=0 tramp=1n enlev=1 ten=2n second=0

* ---------------------------------------------------------------------------------------------------
* Supply, enable and bias
* ---------------------------------------------------------------------------------------------------
* VDD ramps from vstart over tramp. EN follows VDD (as in the top) when enlev is 1, and otherwise
* rises at ten.
vdd VDD 0 pwl(0 {vstart} {tramp} {vdd})
ven EN 0 pwl(0 {enlev*vstart} {tramp} {enlev*vdd} {ten} {enlev*vdd} {ten+0.1n} {vdd})
xbias VDD 0 EN VBN VBP bias
vref vref 0 {vdd}

* ---------------------------------------------------------------------------------------------------
* Tail stand-ins
* ---------------------------------------------------------------------------------------------------
* The P stand-ins draw from their own copy of VDD, so that vdd carries the bias alone.
vdn dn 0 0.3
evt VDDT 0 VDD 0 1
vdp dpt VDDT -0.3
xtn dn VBN 0 0 sky130_fd_pr__nfet_01v8 L=1 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.01 nrs=0.01 m=3
xtp dpt VBP VDDT VDDT sky130_fd_pr__pfet_01v8 L=1 W=56 nf=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 nrd=0.005 nrs=0.005 m=3

* ---------------------------------------------------------------------------------------------------
* Second operating point
* ---------------------------------------------------------------------------------------------------
* With second = 1 the bias is held for 20 ns at the point that R32 reported (VBN 0.707 V, VBP 0.655 V),
* with the reference's nb at 0.707 V as well (a fraction of its current), then let go over ~2 ns. The
* start-up is free throughout, so su at the release shows whether the detector saw the point.
.param ghold={second*0.1} thold=20n
bh1 VBN sp_n i=v(VBN,sp_n)*ghold*exp(-max(0,time-thold)/0.4n)
bh3 xbias.nb sp_n i=v(xbias.nb,sp_n)*ghold*exp(-max(0,time-thold)/0.4n)
bh4 VBP sp_p i=v(VBP,sp_p)*ghold*exp(-max(0,time-thold)/0.4n)

* loop-break sweep: nb forced through 1 S, so i(vforce) is the loop's surplus at each nb
.param gforce=0
bforce xbias.nb vf i=v(xbias.nb,vf)*gforce
vforce vf 0 0
vspn sp_n 0 0.707
vspp sp_p 0 0.655

* small-signal probes of the output poles
.param acn=0 acp=0
ian 0 VBN dc 0 ac {acn}
iap 0 VBP dc 0 ac {acp}
.options method=trap

.control
set num_threads=1
save all @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]

* ---------------------------------------------------------------------------------------------------
* Operating point and power
* ---------------------------------------------------------------------------------------------------
* Scalars that outlive a plot are kept in shell variables, because each analysis makes a new plot.
op
let v = v(vref)
set vsup = $&v
alterparam vstart=$vsup
reset
op
let vbn_v = v(VBN)
let vbp_v = v(VBP)
let iref_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
let bias_power_mw = -i(vdd)*v(VDD)*1e3
let det_v = v(xbias.det)
let su_v = v(xbias.su)
let tail_n_ua = abs(i(vdn))/3*1e6
let tail_p_ua = abs(i(vdp))/3*1e6
let tail_ratio = tail_p_ua/tail_n_ua
print vbn_v vbp_v iref_ua bias_power_mw det_v su_v tail_n_ua tail_p_ua tail_ratio
set vbn0 = $&vbn_v
set vbp0 = $&vbp_v

* ---------------------------------------------------------------------------------------------------
* Operating points of the loop
* ---------------------------------------------------------------------------------------------------
* The surplus current at nb changes sign once for each operating point between 0 and 1.7 V.
alterparam gforce=1
reset
dc vforce 0 1.7 2m
let surplus = i(vforce)
let sgn = surplus gt 0
let flips = sgn[1,length(sgn)-1] - sgn[0,length(sgn)-2]
let operating_points = mean(abs(flips))*length(flips)
print operating_points
alterparam gforce=0

* ---------------------------------------------------------------------------------------------------
* Output poles
* ---------------------------------------------------------------------------------------------------
* A small-signal current into each output node follows the bias's own noise: the diode's 1/gm
* against the output capacitor and the tails' gates.
alterparam acn=1
reset
ac dec 40 1e4 1e10
let hn = mag(v(VBN))
let hn3 = hn[0]/sqrt(2)
meas ac corner_n when hn=$&hn3 fall=1
let corner_n_mhz = corner_n/1e6
print corner_n_mhz
alterparam acn=0
alterparam acp=1
reset
ac dec 40 1e4 1e10
let hp = mag(v(VBP))
let hp3 = hp[0]/sqrt(2)
meas ac corner_p when hp=$&hp3 fall=1
let corner_p_mhz = corner_p/1e6
print corner_p_mhz
alterparam acp=0

* ---------------------------------------------------------------------------------------------------
* Start-up runs
* ---------------------------------------------------------------------------------------------------
* Settled is the last time VBN is more than 1% or VBP more than 10 mV from its mean over the run's
* last 50 ns, counted from EN, from the end of the VDD ramp, or from the release of the second point.
* Each run must end within 1% of the operating point above.
foreach k 1 2 3 4
  if $k = 1
    set run = en
    alterparam vstart=$vsup
    alterparam tramp=1n
    alterparam enlev=0
    alterparam ten=20n
    alterparam second=0
    set t0 = 20.1e-9
  end
  if $k = 2
    set run = ramp_us
    let x = $vsup*1e-6
    set t0 = $&x
    let x = $vsup*1e-6 + 1e-9
    set te = $&x
    alterparam vstart=0
    alterparam tramp=$t0
    alterparam enlev=1
    alterparam ten=$te
  end
  if $k = 3
    set run = ramp_ns
    let x = $vsup*1e-9
    set t0 = $&x
    let x = $vsup*1e-9 + 1e-9
    set te = $&x
    alterparam tramp=$t0
    alterparam ten=$te
  end
  if $k = 4
    set run = second
    alterparam vstart=$vsup
    alterparam tramp=1n
    alterparam ten=2n
    alterparam second=1
    set t0 = 20e-9
  end
  let x = $t0 + 0.6e-6
  set tstop = $&x
  let x = $t0 + 0.55e-6
  set late = $&x
  reset
  save all @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
  tran 0.1n $tstop 0 0.1n
  meas tran vbn_f avg v(VBN) from=$late to=$tstop
  meas tran vbp_f avg v(VBP) from=$late to=$tstop
  meas tran iref_f avg @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] from=$late to=$tstop
  meas tran idd_f avg i(vdd) from=$late to=$tstop
  meas tran su_pk max v(xbias.su) from=0 to=$tstop
  let bad = (abs(v(VBN) - vbn_f) gt 0.01*$vbn0) + (abs(v(VBP) - vbp_f) gt 0.01)
  let settle = vecmax(time*(bad gt 0)) - $t0
  let settle_{$run}_us = settle*1e6
  let vbn_{$run} = vbn_f
  let vbp_{$run} = vbp_f
  let iref_{$run}_ua = iref_f*1e6
  let power_{$run}_mw = -idd_f*$vsup*1e3
  let startup_{$run} = su_pk/$vsup
  print vbn_{$run} vbp_{$run} iref_{$run}_ua settle_{$run}_us power_{$run}_mw startup_{$run}
  let fail = (settle gt 0.3e-6) + (abs(vbn_f - $vbn0) gt 0.01*$vbn0) + (abs(vbp_f - $vbp0) gt 0.01)
  if fail > 0
    echo "bias: run $run missed the operating point or the 0.3 us settling"
  end
end
* ---------------------------------------------------------------------------------------------------
* Temperature
* ---------------------------------------------------------------------------------------------------
* The reference and the tails' currents at -40, 27 and 125 C. The current falls as the ring at a fixed
* current speeds up; the ring's own drift at a held code is the dco bench's temp_drift_pct. The
* temperature is set after each reset, which restores the deck's own.
alterparam vstart=$vsup
alterparam second=0
foreach t -40 27 125
  reset
  set temp = $t
  op
  let iref_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
  let tail_n_ua = abs(i(vdn))/3*1e6
  let tail_p_ua = abs(i(vdp))/3*1e6
  let vbn_v = v(VBN)
  let vbp_v = v(VBP)
  echo temp_table $t $&iref_ua $&tail_n_ua $&tail_p_ua $&vbn_v $&vbp_v
end
.endc
.end
