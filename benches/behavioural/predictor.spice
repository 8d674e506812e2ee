* predictor (stand-in): sampler and phase predictor. Same name and ports as blocks/predictor.spice.
* FREF -> dummy mux (30 ps) -> FREFD; six sampler flops clocked by FREFD read P0..P5 through replica
* mux delays (30 ps); BIN = k with s_k = 1, s_k+1 = 0; CKVP = P_SEL gated by TDC_EN through the mux
* (3 gates of 1 ps and a 27 ps buffer: 30 ps, equal to the dummy). Flops: 10 ps clock-to-Q.
.subckt predictor VDD VSS P0 P1 P2 P3 P4 P5 FREF SEL0 SEL1 SEL2 TDC_EN BIN0 BIN1 BIN2 CKVP FREFD
ain [P0 P1 P2 P3 P4 P5 FREF SEL0 SEL1 SEL2 TDC_EN] [dp0 dp1 dp2 dp3 dp4 dp5 dfref ds0 ds1 ds2 den] prd_adc
.model prd_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
* dummy mux and replica delays
adm dfref dfrefd prd_mux
ar0 dp0 p0r prd_mux
ar1 dp1 p1r prd_mux
ar2 dp2 p2r prd_mux
ar3 dp3 p3r prd_mux
ar4 dp4 p4r prd_mux
ar5 dp5 p5r prd_mux
.model prd_mux d_buffer rise_delay=30e-12 fall_delay=30e-12
* sampler
as0 p0r dfrefd NULL NULL q0 q0n prd_dff
as1 p1r dfrefd NULL NULL q1 q1n prd_dff
as2 p2r dfrefd NULL NULL q2 q2n prd_dff
as3 p3r dfrefd NULL NULL q3 q3n prd_dff
as4 p4r dfrefd NULL NULL q4 q4n prd_dff
as5 p5r dfrefd NULL NULL q5 q5n prd_dff
.model prd_dff d_dff clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
* bin: one-hot h_k = s_k and not s_k+1, then binary
ah0 [q0 q1n] h0 prd_and
ah1 [q1 q2n] h1 prd_and
ah2 [q2 q3n] h2 prd_and
ah3 [q3 q4n] h3 prd_and
ah4 [q4 q5n] h4 prd_and
ah5 [q5 q0n] h5 prd_and
ab0 [h1 h3 h5] b0 prd_or
ab1 [h2 h3] b1 prd_or
ab2 [h4 h5] b2 prd_or
* SEL mux: one product per phase, then OR, TDC_EN gate, buffer
am0 [~ds2 ~ds1 ~ds0 dp0] m0 prd_and
am1 [~ds2 ~ds1 ds0 dp1] m1 prd_and
am2 [~ds2 ds1 ~ds0 dp2] m2 prd_and
am3 [~ds2 ds1 ds0 dp3] m3 prd_and
am4 [ds2 ~ds1 ~ds0 dp4] m4 prd_and
am5 [ds2 ~ds1 ds0 dp5] m5 prd_and
amo [m0 m1 m2 m3 m4 m5] mo prd_or
amg [mo den] mg prd_and
amb mg dckvp prd_mb
.model prd_and d_and rise_delay=1e-12 fall_delay=1e-12
.model prd_or d_or rise_delay=1e-12 fall_delay=1e-12
.model prd_mb d_buffer rise_delay=27e-12 fall_delay=27e-12
aout [b0 b1 b2 dckvp dfrefd] [BIN0 BIN1 BIN2 CKVP FREFD] prd_dac
.model prd_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p
.ends predictor
