* tdc (stand-in): a line of 32 buffers of tstep from CKVP, each tap sampled by a flop clocked by
* FREFD delayed by tofs: THERM[i] = 1 when CKVP's rising edge has passed tap i at that instant,
* i.e. (i+1)*tstep <= t(FREFD) + tofs - t(CKVP) < (i+1)*tstep + T_V/2, so a FREFD on the CKVP edge
* reads tofs/tstep taps. tstep 18.2 ps and tofs 85 ps are blocks/tdc.spice at tt (tdc bench: step;
* code 0 -> 1 at a CKVP-to-FREFD delay of -85 ps, FREFD's longer way to the flops), the values
* the logic's defaults (INV_N6, TDC_OFS) assume. Same name and ports as blocks/tdc.spice
* (NT = 32; nt_variant.py writes another NT). Both inputs go through equal bridges; flops: 10 ps
* clock-to-Q. The line's events cost little: no analog time points.
.subckt tdc VDD VSS CKVP FREFD THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8
+ THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20
+ THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31
+ tstep=18.2e-12 tofs=85e-12
ain [CKVP FREFD] [dckvp dfrefd] tdc_adc
.model tdc_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
* FREFD's way to the flops: tofs longer than CKVP's way to the line
afd dfrefd dfrefs tdc_fdl
.model tdc_fdl d_buffer rise_delay={tofs} fall_delay={tofs}
* delay line
ad0 dckvp t0 tdc_buf
ad1 t0 t1 tdc_buf
ad2 t1 t2 tdc_buf
ad3 t2 t3 tdc_buf
ad4 t3 t4 tdc_buf
ad5 t4 t5 tdc_buf
ad6 t5 t6 tdc_buf
ad7 t6 t7 tdc_buf
ad8 t7 t8 tdc_buf
ad9 t8 t9 tdc_buf
ad10 t9 t10 tdc_buf
ad11 t10 t11 tdc_buf
ad12 t11 t12 tdc_buf
ad13 t12 t13 tdc_buf
ad14 t13 t14 tdc_buf
ad15 t14 t15 tdc_buf
ad16 t15 t16 tdc_buf
ad17 t16 t17 tdc_buf
ad18 t17 t18 tdc_buf
ad19 t18 t19 tdc_buf
ad20 t19 t20 tdc_buf
ad21 t20 t21 tdc_buf
ad22 t21 t22 tdc_buf
ad23 t22 t23 tdc_buf
ad24 t23 t24 tdc_buf
ad25 t24 t25 tdc_buf
ad26 t25 t26 tdc_buf
ad27 t26 t27 tdc_buf
ad28 t27 t28 tdc_buf
ad29 t28 t29 tdc_buf
ad30 t29 t30 tdc_buf
ad31 t30 t31 tdc_buf
.model tdc_buf d_buffer rise_delay={tstep} fall_delay={tstep}
* sense flops
as0 t0 dfrefs NULL NULL q0 q0n tdc_dff
as1 t1 dfrefs NULL NULL q1 q1n tdc_dff
as2 t2 dfrefs NULL NULL q2 q2n tdc_dff
as3 t3 dfrefs NULL NULL q3 q3n tdc_dff
as4 t4 dfrefs NULL NULL q4 q4n tdc_dff
as5 t5 dfrefs NULL NULL q5 q5n tdc_dff
as6 t6 dfrefs NULL NULL q6 q6n tdc_dff
as7 t7 dfrefs NULL NULL q7 q7n tdc_dff
as8 t8 dfrefs NULL NULL q8 q8n tdc_dff
as9 t9 dfrefs NULL NULL q9 q9n tdc_dff
as10 t10 dfrefs NULL NULL q10 q10n tdc_dff
as11 t11 dfrefs NULL NULL q11 q11n tdc_dff
as12 t12 dfrefs NULL NULL q12 q12n tdc_dff
as13 t13 dfrefs NULL NULL q13 q13n tdc_dff
as14 t14 dfrefs NULL NULL q14 q14n tdc_dff
as15 t15 dfrefs NULL NULL q15 q15n tdc_dff
as16 t16 dfrefs NULL NULL q16 q16n tdc_dff
as17 t17 dfrefs NULL NULL q17 q17n tdc_dff
as18 t18 dfrefs NULL NULL q18 q18n tdc_dff
as19 t19 dfrefs NULL NULL q19 q19n tdc_dff
as20 t20 dfrefs NULL NULL q20 q20n tdc_dff
as21 t21 dfrefs NULL NULL q21 q21n tdc_dff
as22 t22 dfrefs NULL NULL q22 q22n tdc_dff
as23 t23 dfrefs NULL NULL q23 q23n tdc_dff
as24 t24 dfrefs NULL NULL q24 q24n tdc_dff
as25 t25 dfrefs NULL NULL q25 q25n tdc_dff
as26 t26 dfrefs NULL NULL q26 q26n tdc_dff
as27 t27 dfrefs NULL NULL q27 q27n tdc_dff
as28 t28 dfrefs NULL NULL q28 q28n tdc_dff
as29 t29 dfrefs NULL NULL q29 q29n tdc_dff
as30 t30 dfrefs NULL NULL q30 q30n tdc_dff
as31 t31 dfrefs NULL NULL q31 q31n tdc_dff
.model tdc_dff d_dff clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
aout [ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24
+ q25 q26 q27 q28 q29 q30 q31 ] [ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8
+ THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20
+ THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 ]
+ tdc_dac
.model tdc_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p
.ends tdc
