* retimer (stand-in): path R samples FREFD on CKV rising, then on the next CKV falling; path F
* samples FREFD on CKV falling, then on the next CKV falling. BINL latches BIN 150 ps after FREFD
* (the sampler has settled; both paths are still low); CKR = path R when BINL is 2 or 3, else path
* F. CKV rising edges between FREF and CKR: 1 for BINL 0..3, 2 for BINL 4, 5.
* Same name and ports as blocks/retimer.spice. Flops: 20 ps clock-to-Q, no metastability.
.subckt retimer VDD VSS FREFD CKV CKVB BIN0 BIN1 BIN2 CKR BINL0 BINL1 BINL2
ain [FREFD CKV CKVB BIN0 BIN1 BIN2] [dfrefd dckv dckvb dbin0 dbin1 dbin2] ret_adc
.model ret_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
ar1 dfrefd dckv NULL NULL r1 r1n ret_dff
ar2 r1 dckvb NULL NULL r2 r2n ret_dff
af1 dfrefd dckvb NULL NULL f1 f1n ret_dff
af2 f1 dckvb NULL NULL f2 f2n ret_dff
* BINL: BIN latched once per FREF edge
adl dfrefd frefd_l ret_dl
.model ret_dl d_buffer rise_delay=150e-12 fall_delay=150e-12
al0 dbin0 frefd_l NULL NULL bl0 bl0n ret_dff
al1 dbin1 frefd_l NULL NULL bl1 bl1n ret_dff
al2 dbin2 frefd_l NULL NULL bl2 bl2n ret_dff
.model ret_dff d_dff clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
* edge choice: path R for BINL 2 (010) and 3 (011)
asr [bl1 bl2n] selr ret_and
acr [r2 selr] ckr_r ret_and
acf [f2 ~selr] ckr_f ret_and
aco [ckr_r ckr_f] dckr ret_or
.model ret_and d_and rise_delay=5e-12 fall_delay=5e-12
.model ret_or d_or rise_delay=5e-12 fall_delay=5e-12
aout [dckr bl0 bl1 bl2] [CKR BINL0 BINL1 BINL2] ret_dac
.model ret_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p
.ends retimer
