.subckt bdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine_sub0 fine_sub1
+ fine_sub2 fine_sub3 en clk vdd=0.7 phase=0
* control is fine + fine_sub/6.5 + 64 band, so one band step is 64 fine codes
asum [fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine_sub0 fine_sub1 fine_sub2 fine_sub3 band0 band1 band2 band3
+ band4] control weights
.model weights summer in_gain=[{1/vdd} {2/vdd} {4/vdd} {8/vdd} {16/vdd} {32/vdd} {64/vdd}
+ {1/6.5/vdd} {2/6.5/vdd} {4/6.5/vdd} {8/6.5/vdd}
+ {64/vdd} {128/vdd} {256/vdd} {512/vdd} {1024/vdd}] out_gain=1
rcontrol control 0 1meg
* band 16 crosses 5.0 GHz at fine 64.4167 with 2.6 MHz a code below fine 64 and 2.4 MHz above
aosc control ring ring_table
.model ring_table d_osc cntl_array=[1024 1088 1152] freq_array=[5.1674e9 5.001e9 4.8474e9]
+ duty_cycle=0.5 init_phase={phase} rise_delay=1e-12 fall_delay=1e-12
agate [ring en] clk enable_gate
.model enable_gate d_and rise_delay=1e-12 fall_delay=1e-12
.ends bdco

.subckt bdivider in div_clk
adiv in div_clk by20
.model by20 d_fdiv div_factor=20 high_cycles=10 i_count=0 rise_delay=1e-12 fall_delay=1e-12
.ends bdivider

.subckt btdc start stop therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 early
* line of 16 stages on start
aline0 start tap0 stage
aline1 tap0 tap1 stage
aline2 tap1 tap2 stage
aline3 tap2 tap3 stage
aline4 tap3 tap4 stage
aline5 tap4 tap5 stage
aline6 tap5 tap6 stage
aline7 tap6 tap7 stage
aline8 tap7 tap8 stage
aline9 tap8 tap9 stage
aline10 tap9 tap10 stage
aline11 tap10 tap11 stage
aline12 tap11 tap12 stage
aline13 tap12 tap13 stage
aline14 tap13 tap14 stage
aline15 tap14 tap15 stage
* replica of 8 stages on stop
areplica0 stop stop1 stage
areplica1 stop1 stop2 stage
areplica2 stop2 stop3 stage
areplica3 stop3 stop4 stage
areplica4 stop4 stop5 stage
areplica5 stop5 stop6 stage
areplica6 stop6 stop7 stage
areplica7 stop7 sample stage
.model stage d_buffer rise_delay=8e-12 fall_delay=8e-12
* sampling flops
asample0 tap0 sample null null therm0 null sampler
asample1 tap1 sample null null therm1 null sampler
asample2 tap2 sample null null therm2 null sampler
asample3 tap3 sample null null therm3 null sampler
asample4 tap4 sample null null therm4 null sampler
asample5 tap5 sample null null therm5 null sampler
asample6 tap6 sample null null therm6 null sampler
asample7 tap7 sample null null therm7 null sampler
asample8 tap8 sample null null therm8 null sampler
asample9 tap9 sample null null therm9 null sampler
asample10 tap10 sample null null therm10 null sampler
asample11 tap11 sample null null therm11 null sampler
asample12 tap12 sample null null therm12 null sampler
asample13 tap13 sample null null therm13 null sampler
asample14 tap14 sample null null therm14 null sampler
asample15 tap15 sample null null therm15 null sampler
* early flop
aearly start stop null null early null sampler
.model sampler d_dff clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0
.ends btdc

.subckt bretime d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
* capture on the falling edge of clk
aclock clk clk_n invert
.model invert d_inverter rise_delay=1e-12 fall_delay=1e-12
aq0 d0 clk_n null null q0 null catcher
aq1 d1 clk_n null null q1 null catcher
aq2 d2 clk_n null null q2 null catcher
aq3 d3 clk_n null null q3 null catcher
aq4 d4 clk_n null null q4 null catcher
aq5 d5 clk_n null null q5 null catcher
aq6 d6 clk_n null null q6 null catcher
aq7 d7 clk_n null null q7 null catcher
aq8 d8 clk_n null null q8 null catcher
aq9 d9 clk_n null null q9 null catcher
aq10 d10 clk_n null null q10 null catcher
aq11 d11 clk_n null null q11 null catcher
aq12 d12 clk_n null null q12 null catcher
aq13 d13 clk_n null null q13 null catcher
aq14 d14 clk_n null null q14 null catcher
aq15 d15 clk_n null null q15 null catcher
aq16 d16 clk_n null null q16 null catcher
.model catcher d_dff clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0
.ends bretime
