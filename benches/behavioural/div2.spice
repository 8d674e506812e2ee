* div2 (stand-in): quadrature divide-by-two on both clock edges. Same name and ports as
* blocks/div2.spice. I toggles on CK rising (I <- not Q), Q on CKB rising (Q <- I): I, Q at f/2,
* Q a quarter of its period after I; IB, QB the complements. Flops: 30 ps clock-to-Q.
.subckt div2 VDD VSS CK CKB I Q IB QB
ain [CK CKB] [dck dckb] dv_adc
.model dv_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
afi dqn dck NULL NULL di din dv_dff
afq di dckb NULL NULL dq dqn dv_dff
.model dv_dff d_dff clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
aout [di dq din dqn] [I Q IB QB] dv_dac
.model dv_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends div2
