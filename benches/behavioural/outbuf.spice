* outbuf (stand-in): CMOS output buffer, 40 ps delay and 80 ps edges (the block's C_L = 100 fF target
* is 10-90% <= 150 ps at ss_hot). Same name and ports as blocks/outbuf.spice; the load is the deck's.
.subckt outbuf VDD VSS IN OUT
ain [IN] [din] ob_adc
.model ob_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
ad din dout ob_dl
.model ob_dl d_buffer rise_delay=40e-12 fall_delay=40e-12
aout [dout] [OUT] ob_dac
.model ob_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p
.ends outbuf
