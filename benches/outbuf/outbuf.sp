outbuf bench: output edge into C_L = 100 fF and power at 400 MHz
* IN comes from a unit inverter (the divider latch's output stage) fed by an ideal 400 MHz clock.
* The buffer has its own supply source, so its power (C_L included) is read alone.
* Edges of the fifth output period (settled).
.include ../../blocks/outbuf.spice
.param fo=400e6
vdrv VDRV 0 {vdd}
vddo VDDO 0 {vdd}
vss VSS 0 0
vin A 0 pulse(0 {vdd} 1n 40p 40p {0.5/fo-40p} {1/fo})
xdrv A IN VDRV VSS inv
xdut VDDO VSS IN OUT outbuf
cl OUT 0 100f
.control
set num_threads=1
tran 10p 21n
let vd = v(VDDO)[0]
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
meas tran rise_s trig v(OUT) val=$&v10 rise=5 targ v(OUT) val=$&v90 rise=5
meas tran fall_s trig v(OUT) val=$&v90 fall=5 targ v(OUT) val=$&v10 fall=5
meas tran tpd_s trig v(IN) val=$&v50 fall=5 targ v(OUT) val=$&v50 fall=5
meas tran iavg avg i(vddo) from=11n to=21n
let outbuf_rise_ps = rise_s*1e12
let outbuf_fall_ps = fall_s*1e12
let outbuf_delay_ps = tpd_s*1e12
let outbuf_power_uw = -iavg*vd*1e6
echo outbuf_rise_ps = $&outbuf_rise_ps
echo outbuf_fall_ps = $&outbuf_fall_ps
echo outbuf_delay_ps = $&outbuf_delay_ps
echo outbuf_power_uw = $&outbuf_power_uw
.endc
.end
