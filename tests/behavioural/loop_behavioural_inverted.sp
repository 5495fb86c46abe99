closed loop on behavioural blocks with the loop sign inverted at the logic input
* the initial dco phase puts the first sampled divider edge 8.4 LSB ahead of its reference edge
.param vdd=0.7 dco_phase=271
.csparam vdd_half={vdd/2}
.include behavioural_blocks.inc

* reference at 250 MHz, rising edges at 2 ns + k 4 ns
areference_control 0 ref_clk reference
.model reference d_osc cntl_array=[-1 1] freq_array=[250e6 250e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12

* reset pulse after time zero, since d_cosim can miss an edge at time zero
vreset reset 0 pwl(0 {vdd} 20p {vdd} 40p 0 1n 0 1.02n {vdd})
areset [reset] [rst_n] reset_bridge
.model reset_bridge adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12

* every word bit inverted, so the filter sees -e
ainvert0 r0 q0 word_inverter
ainvert1 r1 q1 word_inverter
ainvert2 r2 q2 word_inverter
ainvert3 r3 q3 word_inverter
ainvert4 r4 q4 word_inverter
ainvert5 r5 q5 word_inverter
ainvert6 r6 q6 word_inverter
ainvert7 r7 q7 word_inverter
ainvert8 r8 q8 word_inverter
ainvert9 r9 q9 word_inverter
ainvert10 r10 q10 word_inverter
ainvert11 r11 q11 word_inverter
ainvert12 r12 q12 word_inverter
ainvert13 r13 q13 word_inverter
ainvert14 r14 q14 word_inverter
ainvert15 r15 q15 word_inverter
ainvert16 r16 q16 word_inverter
.model word_inverter d_inverter rise_delay=1e-12 fall_delay=1e-12

* logic and its override inputs, written into the run folder by the test
.include akita_logic.inc
acode [band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine_sub0 fine_sub1
+ fine_sub2 fine_sub3]
+ [band0_a band1_a band2_a band3_a band4_a fine0_a fine1_a fine2_a fine3_a fine4_a fine5_a fine6_a
+ fine_sub0_a fine_sub1_a fine_sub2_a fine_sub3_a]
+ code_bridge
.model code_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12

* loop
xdco band0_a band1_a band2_a band3_a band4_a fine0_a fine1_a fine2_a fine3_a fine4_a fine5_a fine6_a
+ fine_sub0_a fine_sub1_a fine_sub2_a fine_sub3_a dco_en dco_clk bdco vdd={vdd} phase={dco_phase}
xdivider dco_clk div_clk bdivider
xtdc div_clk ref_clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 early btdc
xretime therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 early ref_clk
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 bretime

* edges for the measurements
aprobe [ref_clk div_clk] [ref_a div_a] probe_bridge
.model probe_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-12 t_fall=1e-12

.control
set num_threads=1
tran 1p 487n 0 5p

* divider lead on the reference at the first sample and at both ends of each judged window
let half = vdd_half
foreach edge 2 26 41 106 121
  let ref_rise = 1
  let div_rise = 0
  meas tran ref_rise when v(ref_a)=half rise=$edge
  meas tran div_rise when v(div_a)=half rise=$edge
  let lead = (ref_rise - div_rise) * 1e12
  echo "lead_ps_$edge = $&lead"
end
.endc
.end
