div2 bench: highest toggling CK frequency, and quadrature spacing at 0.8 GHz with no mismatch
* CK and CKB: ideal complementary clocks, edges 8% of the period, 50% duty.
* Each output drives an output buffer into 100 fF, as on the chip, so the four are loaded alike.
* Toggle check at each frequency: I and Q have period 2 T_CK (within 2%), and Q rises T_CK/2 after I
* (within 0.25 T_CK). div2_fmax_ghz is the highest frequency below which every check passed.
* Quadrature at 0.8 GHz: the rising edges of I, Q, IB, QB (at the buffer outputs, and at the divider
* outputs) follow one another by T_CK/2 = 625 ps; quad_err_ps is the largest deviation of the four.
* With ideal complementary clocks the two latches are identical and the error is ~0; the error the
* divider adds is its response to CK/CKB skew: quad_err_skew10_ps has CKB 10 ps late.
.include ../../blocks/div2.spice
.include ../../blocks/outbuf.spice
.param fck=0.8e9
.param tck={1/fck}
.param skew=0
vdd VDD 0 {vdd}
vddo VDDO 0 {vdd}
vss VSS 0 0
vck CK 0 pulse(0 {vdd} {tck} {0.08*tck} {0.08*tck} {0.42*tck} {tck})
vckb CKB 0 pulse({vdd} 0 {tck+skew} {0.08*tck} {0.08*tck} {0.42*tck} {tck})
xdut VDD VSS CK CKB I Q IB QB div2
* the divider is symmetric, so its DC point is metastable (I = IB): start it in a state of its cycle
.ic v(I)=0 v(IB)={vdd} v(Q)=0 v(QB)={vdd}
xbi VDDO VSS I OI outbuf
xbq VDDO VSS Q OQ outbuf
xbib VDDO VSS IB OIB outbuf
xbqb VDDO VSS QB OQB outbuf
cli OI 0 100f
clq OQ 0 100f
clib OIB 0 100f
clqb OQB 0 100f
.control
set num_threads=1
* quadrature and power at 0.8 GHz (edges after 20 ns, settled)
tran 25p 30n
let vd = v(VDD)[0]
let vh = 0.5*vd
let ideal = 0.5/0.8e9
meas tran t0 when v(OI)=$&vh rise=8
meas tran t1 when v(OQ)=$&vh rise=1 from=$&t0
meas tran t2 when v(OIB)=$&vh rise=1 from=$&t1
meas tran t3 when v(OQB)=$&vh rise=1 from=$&t2
meas tran t4 when v(OI)=$&vh rise=1 from=$&t3
let qe = abs(t1 - t0 - ideal)
if abs(t2 - t1 - ideal) > qe
  let qe = abs(t2 - t1 - ideal)
end
if abs(t3 - t2 - ideal) > qe
  let qe = abs(t3 - t2 - ideal)
end
if abs(t4 - t3 - ideal) > qe
  let qe = abs(t4 - t3 - ideal)
end
let quad_err_ps = qe*1e12
echo quad_err_ps = $&quad_err_ps
meas tran u0 when v(I)=$&vh rise=8
meas tran u1 when v(Q)=$&vh rise=1 from=$&u0
meas tran u2 when v(IB)=$&vh rise=1 from=$&u1
meas tran u3 when v(QB)=$&vh rise=1 from=$&u2
meas tran u4 when v(I)=$&vh rise=1 from=$&u3
let qe = abs(u1 - u0 - ideal)
if abs(u2 - u1 - ideal) > qe
  let qe = abs(u2 - u1 - ideal)
end
if abs(u3 - u2 - ideal) > qe
  let qe = abs(u3 - u2 - ideal)
end
if abs(u4 - u3 - ideal) > qe
  let qe = abs(u4 - u3 - ideal)
end
let quad_err_div_ps = qe*1e12
echo quad_err_div_ps = $&quad_err_div_ps
meas tran idiv avg i(vdd) from=10n to=30n
let div2_power_uw = -idiv*vd*1e6
echo div2_power_uw = $&div2_power_uw
* sensitivity to CK/CKB skew: CKB 10 ps late
alterparam skew = 10p
reset
tran 25p 30n
let vh = 0.5*v(VDD)[0]
let ideal = 0.5/0.8e9
meas tran t0 when v(OI)=$&vh rise=8
meas tran t1 when v(OQ)=$&vh rise=1 from=$&t0
meas tran t2 when v(OIB)=$&vh rise=1 from=$&t1
meas tran t3 when v(OQB)=$&vh rise=1 from=$&t2
meas tran t4 when v(OI)=$&vh rise=1 from=$&t3
let qe = abs(t1 - t0 - ideal)
if abs(t2 - t1 - ideal) > qe
  let qe = abs(t2 - t1 - ideal)
end
if abs(t3 - t2 - ideal) > qe
  let qe = abs(t3 - t2 - ideal)
end
if abs(t4 - t3 - ideal) > qe
  let qe = abs(t4 - t3 - ideal)
end
let quad_err_skew10_ps = qe*1e12
echo quad_err_skew10_ps = $&quad_err_skew10_ps
alterparam skew = 0
* toggle check over frequency (loop state in variables: each tran makes a new plot)
set fmax = 0
set allok = 1
foreach f 0.8e9 1.2e9 1.6e9 2.0e9 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9 3.2e9
  alterparam fck = $f
  reset
  let tstep = 1/(50*$f)
  let tstop = 24/$f
  tran $&tstep $&tstop
  let tc = 1/$f
  let vh = 0.5*v(VDD)[0]
  let ok = 1
  * a failed meas keeps its old value: clear each first, so a miss reads as a failure
  let pi = 0
  let pq = 0
  let ti = 0
  let tq = 0
  meas tran pi trig v(I) val=$&vh rise=6 targ v(I) val=$&vh rise=7
  meas tran pq trig v(Q) val=$&vh rise=6 targ v(Q) val=$&vh rise=7
  meas tran ti when v(I)=$&vh rise=7
  if ti > 0
    meas tran tq when v(Q)=$&vh rise=1 from=$&ti
  end
  if abs(pi - 2*tc) > 0.04*tc
    let ok = 0
  end
  if abs(pq - 2*tc) > 0.04*tc
    let ok = 0
  end
  if abs(tq - ti - 0.5*tc) > 0.25*tc
    let ok = 0
  end
  let fghz = $f/1e9
  echo div2 toggles at $&fghz GHz: $&ok
  if ok < 1
    set allok = 0
  end
  if $allok > 0
    set fmax = "$&fghz"
  end
end
echo div2_fmax_ghz = $fmax
.endc
.end
