* counter (stand-in): synchronous 6-bit count of CKV rising edges (mod 64), async reset RST (high),
* captured on CKR rising into RV0..RV5 (LSB first). Same name and ports as blocks/counter.spice.
* Delays: 10 ps a gate and 20 ps clock-to-Q, so RV changes 21 ps after CKR crosses VDD/2.
.subckt counter VDD VSS CKV CKR RST RV0 RV1 RV2 RV3 RV4 RV5
ain [CKV CKR RST] [dckv dckr drst] cnt_adc
.model cnt_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
* count flops: bit k toggles when bits 0..k-1 are all 1
af0 q0n dckv NULL drst q0 q0n cnt_dff
ax1 [q1 q0] d1 cnt_xor
aa1 [q0 q1] c1 cnt_and
ax2 [q2 c1] d2 cnt_xor
aa2 [c1 q2] c2 cnt_and
ax3 [q3 c2] d3 cnt_xor
aa3 [c2 q3] c3 cnt_and
ax4 [q4 c3] d4 cnt_xor
aa4 [c3 q4] c4 cnt_and
ax5 [q5 c4] d5 cnt_xor
af1 d1 dckv NULL drst q1 q1n cnt_dff
af2 d2 dckv NULL drst q2 q2n cnt_dff
af3 d3 dckv NULL drst q3 q3n cnt_dff
af4 d4 dckv NULL drst q4 q4n cnt_dff
af5 d5 dckv NULL drst q5 q5n cnt_dff
* capture flops on CKR
ar0 q0 dckr NULL drst r0 r0n cnt_dff
ar1 q1 dckr NULL drst r1 r1n cnt_dff
ar2 q2 dckr NULL drst r2 r2n cnt_dff
ar3 q3 dckr NULL drst r3 r3n cnt_dff
ar4 q4 dckr NULL drst r4 r4n cnt_dff
ar5 q5 dckr NULL drst r5 r5n cnt_dff
.model cnt_dff d_dff clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
.model cnt_xor d_xor rise_delay=10e-12 fall_delay=10e-12
.model cnt_and d_and rise_delay=10e-12 fall_delay=10e-12
aout [r0 r1 r2 r3 r4 r5] [RV0 RV1 RV2 RV3 RV4 RV5] cnt_dac
.model cnt_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p
.ends counter
