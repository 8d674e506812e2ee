* logic: the loop's logic (rtl/adpll_logic.sv) run by ngspice's d_cosim through Icarus Verilog.
* Analog ports at 0/VDD levels; inputs read at VDD/2 by adc_bridge, outputs driven by dac_bridge with
* 30 ps edges (a logic output pin driving a short wire). VDD and VSS are for the swap-in only: the
* bridges are referenced to ground and {vdd} (the deck's supply parameter). The deck also sets
* ckr_delay, CKR's delay into the logic.
* The Verilog is compiled into logic.vvp in the folder that ngspice runs in:
*   iverilog -g2012 -P logic_cosim.NT=32 -o logic.vvp rtl/*.sv benches/common/logic_cosim.v
* NT = 32 TDC taps. SPICE ports cannot follow a parameter: for another NT (<= 48),
* benches/behavioural/nt_variant.py NT logic OUT writes this file (run_loop.sh does, given NT).
* d_cosim takes the Verilog ports in order, each vector MSB first (benches/common/logic_cosim.v):
* din (21 bits), dwd = WD15..0, dthl = THERM31..0, dthh = THERM47..32; outputs dout (23 bits),
* drd = ACK, RD15..0.
.subckt logic CKR RST_N REF_LOST REQ WE A0 A1 A2 A3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10
+ WD11 WD12 WD13 WD14 WD15 RV0 RV1 RV2 RV3 RV4 RV5 BIN0 BIN1 BIN2 BINL0 BINL1 BINL2 THERM0
+ THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13
+ THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24
+ THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 BAND0 BAND1 BAND2 BAND3 BAND4 FINE0
+ FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 DITHER SEL0 SEL1 SEL2 FORCE WIN0 WIN1 WIN2 LOCK RCLR
+ ACK RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 VDD VSS
* input bridges: threshold VDD/2, 1 ps delay (the XSPICE default of 1 ns would shift them)
ain [ RST_N REF_LOST REQ WE A3 A2 A1 A0 RV5 RV4 RV3 RV2 RV1 RV0 BIN2 BIN1 BIN0 BINL2 BINL1 BINL0
+ WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3 WD2 WD1 WD0 THERM31 THERM30 THERM29
+ THERM28 THERM27 THERM26 THERM25 THERM24 THERM23 THERM22 THERM21 THERM20 THERM19 THERM18
+ THERM17 THERM16 THERM15 THERM14 THERM13 THERM12 THERM11 THERM10 THERM9 THERM8 THERM7 THERM6
+ THERM5 THERM4 THERM3 THERM2 THERM1 THERM0 ] [ d_rst_n d_ref_lost d_req d_we d_a3 d_a2 d_a1
+ d_a0 d_rv5 d_rv4 d_rv3 d_rv2 d_rv1 d_rv0 d_bin2 d_bin1 d_bin0 d_binl2 d_binl1 d_binl0 d_wd15
+ d_wd14 d_wd13 d_wd12 d_wd11 d_wd10 d_wd9 d_wd8 d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0
+ d_therm31 d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23
+ d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14
+ d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4
+ d_therm3 d_therm2 d_therm1 d_therm0 ] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* CKR reaches the logic's flops ckr_delay late, as through the logic's clock tree, while RV and
* the other inputs arrive at once: the capture of RV must not depend on the tree's delay.
ackr [ CKR ] [ d_ckr ] logic_ckr
.model logic_ckr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={ckr_delay}
+ fall_delay={ckr_delay}
* bits of dthh above THERM<NT-1> are tied low
alow d_low logic_low
.model logic_low d_pulldown load=1e-15
* the RTL: din, dwd, dthl, dthh in; dout, drd out
acosim [ d_ckr d_rst_n d_ref_lost d_req d_we d_a3 d_a2 d_a1 d_a0 d_rv5 d_rv4 d_rv3 d_rv2 d_rv1
+ d_rv0 d_bin2 d_bin1 d_bin0 d_binl2 d_binl1 d_binl0 d_wd15 d_wd14 d_wd13 d_wd12 d_wd11 d_wd10
+ d_wd9 d_wd8 d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_therm31 d_therm30 d_therm29
+ d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23 d_therm22 d_therm21 d_therm20
+ d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13 d_therm12 d_therm11
+ d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1
+ d_therm0 d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low
+ d_low d_low ] [ d_band4 d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4
+ d_fine3 d_fine2 d_fine1 d_fine0 d_dither d_sel2 d_sel1 d_sel0 d_force d_win2 d_win1 d_win0
+ d_lock d_rclr d_ack d_rd15 d_rd14 d_rd13 d_rd12 d_rd11 d_rd10 d_rd9 d_rd8 d_rd7 d_rd6 d_rd5
+ d_rd4 d_rd3 d_rd2 d_rd1 d_rd0 ] logic_vlog
.model logic_vlog d_cosim simulation="ivlng" sim_args=["logic.vvp"]
* output bridges: 30 ps edges, as a logic cell's output into a short wire
aout [ d_band4 d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2
+ d_fine1 d_fine0 d_dither d_sel2 d_sel1 d_sel0 d_force d_win2 d_win1 d_win0 d_lock d_rclr d_ack
+ d_rd15 d_rd14 d_rd13 d_rd12 d_rd11 d_rd10 d_rd9 d_rd8 d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2
+ d_rd1 d_rd0 ] [ BAND4 BAND3 BAND2 BAND1 BAND0 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ DITHER SEL2 SEL1 SEL0 FORCE WIN2 WIN1 WIN0 LOCK RCLR ACK RD15 RD14 RD13 RD12 RD11 RD10 RD9 RD8
+ RD7 RD6 RD5 RD4 RD3 RD2 RD1 RD0 ] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
+ input_load=1e-15
.ends logic
