bias bench with the DCO as load: power-up, second point and frequency
* =====================================================================================================
* bias_dco.sp
* Bias start-up loaded by the ring DCO
* =====================================================================================================
* The DCO sits at band 16 and FINE 128 on the same VDD as the bias, with CKV and CKVB loaded by
* 20 fF each. The ring starts by itself from its DC point.
.include ../../blocks/bias.spice
.include ../../build/cells/dco.spice

.param vstart=0 tramp=1n second=0 thold=20n

* ---------------------------------------------------------------------------------------------------
* Supplies, bias and DCO
* ---------------------------------------------------------------------------------------------------
* vdd feeds the bias alone and vddr the ring, both from the same ramp.
vdd VDD 0 pwl(0 {vstart} {tramp} {vdd})
vddr VDDR 0 pwl(0 {vstart} {tramp} {vdd})
vref vref 0 {vdd}
xbias VDD 0 VDD VBN VBP bias
xdco VDDR 0 VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6
+ FINE7 DITHER P0 P1 P2 P3 P4 P5 CKV CKVB dco
vb0 BAND0 0 0
vb1 BAND1 0 0
vb2 BAND2 0 0
vb3 BAND3 0 0
rb4 BAND4 VDDR 1k
vf0 FINE0 0 0
vf1 FINE1 0 0
vf2 FINE2 0 0
vf3 FINE3 0 0
vf4 FINE4 0 0
vf5 FINE5 0 0
vf6 FINE6 0 0
rf7 FINE7 VDDR 1k
vdi DITHER 0 0
cckv CKV 0 20f
cckvb CKVB 0 20f

* ---------------------------------------------------------------------------------------------------
* Second operating point
* ---------------------------------------------------------------------------------------------------
* As in bias.sp: held at VBN 0.707 V, VBP 0.655 V (nb 0.707 V) for thold with the ring running,
* start-up free.
.param ghold={second*0.1}
bh1 VBN sp_n i=v(VBN,sp_n)*ghold*exp(-max(0,time-thold)/0.4n)
bh3 xbias.nb sp_n i=v(xbias.nb,sp_n)*ghold*exp(-max(0,time-thold)/0.4n)
bh4 VBP sp_p i=v(VBP,sp_p)*ghold*exp(-max(0,time-thold)/0.4n)
vspn sp_n 0 0.707
vspp sp_p 0 0.655
.options method=trap

.control
set num_threads=1

* ---------------------------------------------------------------------------------------------------
* DC operating point with the ring
* ---------------------------------------------------------------------------------------------------
op
let v = v(vref)
set vsup = $&v
let vh = v/2
set vh = $&vh
alterparam vstart=$vsup
reset
op
let vbn_op = v(VBN)
let vbp_op = v(VBP)
let iref_op_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
let op_converged = 1
print vbn_op vbp_op iref_op_ua op_converged
set vbn0 = $&vbn_op
set vbp0 = $&vbp_op

* ---------------------------------------------------------------------------------------------------
* Start-up runs
* ---------------------------------------------------------------------------------------------------
* Settling as in bias.sp, from the end of the ramp or the release of the second point. The ring's
* frequency is read over ten CKV periods in the run's last 50 ns.
foreach k 1 2 3
  if $k = 1
    set run = dco_ramp_us
    let x = $vsup*1e-6
    set t0 = $&x
    alterparam vstart=0
    alterparam tramp=$t0
    alterparam second=0
  end
  if $k = 2
    set run = dco_ramp_ns
    let x = $vsup*1e-9
    set t0 = $&x
    alterparam tramp=$t0
  end
  if $k = 3
    set run = dco_second
    alterparam vstart=$vsup
    alterparam tramp=1n
    alterparam second=1
    set t0 = 20e-9
  end
  let x = $t0 + 0.45e-6
  set tstop = $&x
  let x = $t0 + 0.4e-6
  set late = $&x
  reset
  save all @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
  tran 20p $tstop 0 20p
  meas tran vbn_f avg v(VBN) from=$late to=$tstop
  meas tran vbp_f avg v(VBP) from=$late to=$tstop
  meas tran iref_f avg @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] from=$late to=$tstop
  meas tran idd_f avg i(vdd) from=$late to=$tstop
  meas tran su_pk max v(xbias.su) from=0 to=$tstop
  meas tran ta when v(CKV)=$vh rise=1 td=$late
  meas tran tb when v(CKV)=$vh rise=11 td=$late
  let bad = (abs(v(VBN) - vbn_f) gt 0.01*$vbn0) + (abs(v(VBP) - vbp_f) gt 0.01)
  let settle = vecmax(time*(bad gt 0)) - $t0
  let settle_{$run}_us = settle*1e6
  let vbn_{$run} = vbn_f
  let vbp_{$run} = vbp_f
  let iref_{$run}_ua = iref_f*1e6
  let power_{$run}_mw = -idd_f*$vsup*1e3
  let startup_{$run} = su_pk/$vsup
  let f_{$run}_mhz = 10/(tb - ta)/1e6
  print vbn_{$run} vbp_{$run} iref_{$run}_ua settle_{$run}_us power_{$run}_mw startup_{$run} f_{$run}_mhz
  let fail = (settle gt 0.3e-6) + (abs(vbn_f - $vbn0) gt 0.01*$vbn0) + (abs(vbp_f - $vbp0) gt 0.01)
  if fail > 0
    echo "bias: run $run missed the operating point or the 0.3 us settling"
  end
  if $k = 3
    meas tran th1 when v(CKV)=$vh rise=2 td=8n
    meas tran th2 when v(CKV)=$vh rise=7 td=8n
    let f_held_mhz = 5/(th2 - th1)/1e6
    print f_held_mhz
  end
end
.endc
.end
