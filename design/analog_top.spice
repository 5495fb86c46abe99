.subckt analog_top ref_in band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine_sub0 fine_sub1 fine_sub2 fine_sub3 dco_en p0 p1 p2 s0 s1 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 ref_clk div_clk clk_out vdd vdd_dco vss vss_dco

* reference path
xrefbuf ref_in ref_clk vdd vss refbuf

* phase detector
xtdc div_clk ref_clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 early vdd vss tdc
xretime therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 early ref_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 vdd vss retime

* oscillator and feedback
* nets driven by a leaf output carry their wire load inside that leaf. The ring has a supply and
* a return of its own, since its pushing turns ripple on either shared rail into spurs. Its plate
* dividers, code drivers and output taps return to vss_dco too
xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine_sub0 fine_sub1 fine_sub2 fine_sub3 dco_en clk div vdd_dco vss_dco dco
xdivider div p0 p1 p2 s0 s1 div_clk vdd vss divider

* clock lane
xoutdrv clk clk_out vdd vss outdrv
cout clk_out vss {1f*wscale}
clane clk_out vss {200f*cscale}
.ends analog_top
