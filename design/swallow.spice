.subckt swallow clk p0 p1 p2 s0 s1 mc div_clk vdd vss

* input inverters
xin0 p0 p0b vdd vss swallow_inv1
xin1 p1 p1b vdd vss swallow_inv1
xin2 p2 p2b vdd vss swallow_inv1
xin3 s0 s0b vdd vss swallow_inv1
xin4 s1 s1b vdd vss swallow_inv1

* clock buffer
xck1 clk clk_b vdd vss swallow_inv2
xck2 clk_b ck vdd vss swallow_inv4

* p counter, loads p at c = 1 and counts down
* c1b falls in 4 to 3 while c2b and c0 are low, so it drives the top device, whose
* stack node is then still tied to tcb, and not the middle one, where both stack nodes float
xtc1 c1b c2b c0 tcb vdd vss swallow_nand3
xtc2 tcb tc vdd vss swallow_inv2
xx1 c1 c0 c1b c0b nx1 vdd vss swallow_aoi22
xx2 c2 c1 c0 c2b c1b c0b nx2 vdd vss swallow_xdec
xn0 tcb p0b tc c0 next0 vdd vss swallow_oai22
xn1 tcb p1b tc nx1 next1 vdd vss swallow_oai22
xn2 tcb p2b tc nx2 next2 vdd vss swallow_oai22
xc0 ck next0 c0 c0b vdd vss swallow_dff
xc1 ck next1 c1 c1b vdd vss swallow_dff
xc2 ck next2 c2 c2b vdd vss swallow_dff

* s counter, loads s with p and counts down to zero
xr1 tcb s1b tc r1b r0b next_r1 vdd vss swallow_oai23
xr0 tcb s0b tc r1b r0 next_r0 vdd vss swallow_oai23
xf1 ck next_r1 r1 r1b vdd vss swallow_dff
xf0 ck next_r0 r0 r0b vdd vss swallow_dff
xmc r1b r0b mc vdd vss swallow_nand2

* output retiming
xrt ck tc retime retime_b vdd vss swallow_dff
xout retime_b div_clk vdd vss swallow_inv4

.ends
