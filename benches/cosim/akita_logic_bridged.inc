.subckt akita_logic_bridged ref_clk div_clk rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ q15 q16 ratio_p0 ratio_p1 ratio_p2 ratio_s0 ratio_s1 band_override band_value0 band_value1
+ band_value2 band_value3 band_value4 integrator_override integrator_value0 integrator_value1
+ integrator_value2 integrator_value3 integrator_value4 integrator_value5 integrator_value6
+ integrator_value7 integrator_value8 integrator_value9 integrator_value10 integrator_value11
+ integrator_value12 integrator_value13 integrator_value14 integrator_value15 integrator_value16
+ integrator_value17 integrator_value18 integrator_value19 integrator_value20 integrator_value21
+ integrator_value22 gain_override kp_value0 kp_value1 kp_value2 kp_value3 kp_value4 kp_value5
+ kp_value6 kp_value7 kp_value8 kp_value9 kp_value10 kp_value11 ki_value0 ki_value1 ki_value2
+ ki_value3 ki_value4 ki_value5 ki_value6 ki_value7 ki_value8 ki_value9 ki_value10 ki_value11
+ lock_lost_clear band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine_sub0
+ fine_sub1 fine_sub2 fine_sub3 dco_en p0 p1 p2 s0 s1
ain [ref_clk div_clk rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 ratio_p0
+ ratio_p1 ratio_p2 ratio_s0 ratio_s1 band_override band_value0 band_value1 band_value2 band_value3
+ band_value4 integrator_override integrator_value0 integrator_value1 integrator_value2
+ integrator_value3 integrator_value4 integrator_value5 integrator_value6 integrator_value7
+ integrator_value8 integrator_value9 integrator_value10 integrator_value11 integrator_value12
+ integrator_value13 integrator_value14 integrator_value15 integrator_value16 integrator_value17
+ integrator_value18 integrator_value19 integrator_value20 integrator_value21 integrator_value22
+ gain_override kp_value0 kp_value1 kp_value2 kp_value3 kp_value4 kp_value5 kp_value6 kp_value7
+ kp_value8 kp_value9 kp_value10 kp_value11 ki_value0 ki_value1 ki_value2 ki_value3 ki_value4
+ ki_value5 ki_value6 ki_value7 ki_value8 ki_value9 ki_value10 ki_value11 lock_lost_clear]
+ [d_ref_clk d_div_clk d_rst_n d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12
+ d_q13 d_q14 d_q15 d_q16 d_ratio_p0 d_ratio_p1 d_ratio_p2 d_ratio_s0 d_ratio_s1 d_band_override
+ d_band_value0 d_band_value1 d_band_value2 d_band_value3 d_band_value4 d_integrator_override
+ d_integrator_value0 d_integrator_value1 d_integrator_value2 d_integrator_value3
+ d_integrator_value4 d_integrator_value5 d_integrator_value6 d_integrator_value7
+ d_integrator_value8 d_integrator_value9 d_integrator_value10 d_integrator_value11
+ d_integrator_value12 d_integrator_value13 d_integrator_value14 d_integrator_value15
+ d_integrator_value16 d_integrator_value17 d_integrator_value18 d_integrator_value19
+ d_integrator_value20 d_integrator_value21 d_integrator_value22 d_gain_override d_kp_value0
+ d_kp_value1 d_kp_value2 d_kp_value3 d_kp_value4 d_kp_value5 d_kp_value6 d_kp_value7 d_kp_value8
+ d_kp_value9 d_kp_value10 d_kp_value11 d_ki_value0 d_ki_value1 d_ki_value2 d_ki_value3 d_ki_value4
+ d_ki_value5 d_ki_value6 d_ki_value7 d_ki_value8 d_ki_value9 d_ki_value10 d_ki_value11
+ d_lock_lost_clear] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
alogic [d_ref_clk d_div_clk d_rst_n d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11
+ d_q12 d_q13 d_q14 d_q15 d_q16 d_ratio_p0 d_ratio_p1 d_ratio_p2 d_ratio_s0 d_ratio_s1
+ d_band_override d_band_value0 d_band_value1 d_band_value2 d_band_value3 d_band_value4
+ d_integrator_override d_integrator_value0 d_integrator_value1 d_integrator_value2
+ d_integrator_value3 d_integrator_value4 d_integrator_value5 d_integrator_value6
+ d_integrator_value7 d_integrator_value8 d_integrator_value9 d_integrator_value10
+ d_integrator_value11 d_integrator_value12 d_integrator_value13 d_integrator_value14
+ d_integrator_value15 d_integrator_value16 d_integrator_value17 d_integrator_value18
+ d_integrator_value19 d_integrator_value20 d_integrator_value21 d_integrator_value22
+ d_gain_override d_kp_value0 d_kp_value1 d_kp_value2 d_kp_value3 d_kp_value4 d_kp_value5
+ d_kp_value6 d_kp_value7 d_kp_value8 d_kp_value9 d_kp_value10 d_kp_value11 d_ki_value0 d_ki_value1
+ d_ki_value2 d_ki_value3 d_ki_value4 d_ki_value5 d_ki_value6 d_ki_value7 d_ki_value8 d_ki_value9
+ d_ki_value10 d_ki_value11 d_lock_lost_clear]
+ [d_band0 d_band1 d_band2 d_band3 d_band4 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6
+ d_fine_sub0 d_fine_sub1 d_fine_sub2 d_fine_sub3 d_dco_en d_p0 d_p1 d_p2 d_s0 d_s1] akita_logic
* akita_logic_cosim.vvp is found in the folder ngspice runs in
.model akita_logic d_cosim simulation="ivlng" sim_args=["akita_logic_cosim.vvp"] delay=10e-12
aout [d_band0 d_band1 d_band2 d_band3 d_band4 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5
+ d_fine6 d_fine_sub0 d_fine_sub1 d_fine_sub2 d_fine_sub3 d_dco_en d_p0 d_p1 d_p2 d_s0 d_s1]
+ [band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine_sub0 fine_sub1
+ fine_sub2 fine_sub3 dco_en p0 p1 p2 s0 s1]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12
.ends akita_logic_bridged
