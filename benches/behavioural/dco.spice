* dco (stand-in): f = f_band(BAND) + K*(FINE + DITHER) + fofs, f_band = f0*rband^BAND.
* Same name and ports as blocks/dco.spice. An XSPICE square oscillator at 6f (it puts analog
* breakpoints on its own edges, so they fall where they should; d_osc's edges wait for the next
* analog time point) clocks a 3-flop Johnson counter, whose outputs and complements are P0..P5,
* rising exactly T/6 apart with P0 first; CKV = P0,
* CKVB = P3. Codes are read at VDD/2 from the pins. f0, rband, kfine stand for the dco bench's
* table until it exists. Bench-only parameters: fofs (Hz) is added to every code; fset > 0 sets
* the frequency to fset from time tset on, whatever the codes (open-loop slide, review R2).
.subckt dco VDD VSS VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5
+ FINE6 FINE7 DITHER P0 P1 P2 P3 P4 P5 CKV CKVB
+ f0=0.45e9 rband=1.07 kfine=0.35e6 fofs=0 fset=0 tset=1
* the bias pins see a gate load (the real ring's tails, ~50 fF each)
cvbn VBN VSS 50f
cvbp VBP VSS 50f
rvbn VBN VSS 1g
rvbp VBP VSS 1g
* control voltage = 6f in GHz; each code bit read at VDD/2
bband band VSS v = u(v(BAND0,VSS)-{vdd/2}) + 2*u(v(BAND1,VSS)-{vdd/2}) + 4*u(v(BAND2,VSS)-{vdd/2})
+ + 8*u(v(BAND3,VSS)-{vdd/2}) + 16*u(v(BAND4,VSS)-{vdd/2})
bfine fine VSS v = u(v(FINE0,VSS)-{vdd/2}) + 2*u(v(FINE1,VSS)-{vdd/2}) + 4*u(v(FINE2,VSS)-{vdd/2})
+ + 8*u(v(FINE3,VSS)-{vdd/2}) + 16*u(v(FINE4,VSS)-{vdd/2}) + 32*u(v(FINE5,VSS)-{vdd/2})
+ + 64*u(v(FINE6,VSS)-{vdd/2}) + 128*u(v(FINE7,VSS)-{vdd/2}) + u(v(DITHER,VSS)-{vdd/2})
bctl ctl 0 v = (fset > 0 && time >= tset) ? 6e-9*fset
+ : 6e-9*(f0*exp(ln(rband)*v(band)) + kfine*v(fine) + fofs)
* oscillator at 6f: 1 GHz per volt of ctl, 2 ps edges, read at mid-swing
aosc ctl osc6a dco_osc6
.model dco_osc6 square cntl_array=[0 100] freq_array=[0 100e9] out_low=0 out_high=1 duty_cycle=0.5
+ rise_time=2e-12 fall_time=2e-12
aosd [osc6a] [osc6] dco_adc
.model dco_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
* Johnson counter: states 000 100 110 111 011 001, each output toggles every third 6f clock
afa qcn osc6 NULL NULL qa qan dco_dff
afb qa osc6 NULL NULL qb qbn dco_dff
afc qb osc6 NULL NULL qc qcn dco_dff
* d_dff adds rise_delay/fall_delay (1 ns by default) to clk_delay: set all of them
.model dco_dff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
* phase outputs: 5 ps edges keep the adc_bridge jitter of the blocks that read them <= 2.5 ps
aout [qa qb qc qan qbn qcn qa qan] [P0 P1 P2 P3 P4 P5 CKV CKVB] dco_dac
.model dco_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p
.ends dco
