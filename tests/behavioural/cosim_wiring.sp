bit order of the bridged akita_logic
.param vdd=0.7
.csparam vdd_value={vdd}
.include ../../benches/cosim/akita_logic_bridged.inc

vhigh high 0 {vdd}
vlow low 0 0
* reset pulse after time zero, since d_cosim can miss an edge at time zero
vreset rst_n 0 pwl(0 {vdd} 20p {vdd} 40p 0 1n 0 1.02n {vdd})
vreference ref_clk 0 pulse(0 {vdd} 1.99n 20p 20p 1.98n 4n)
vdivider div_clk 0 0

* word: eleven ones with early low read e = +3, while the reversed order would read +2
* overrides, one line a port from ratio_p to lock_lost_clear, bit 0 first: P 4, S 1, band 3,
* integrator 64.25, Kp 1.0, Ki 0, which the reversed order would read as P 1 (a bad ratio),
* S 2, band 24, integrator 0.004 and Kp 0.002
xlogic ref_clk div_clk rst_n
+ high high high high high high high high high high high low low low low low low
+ low low high
+ high low
+ high
+ high high low low low
+ high
+ low low low low low low low low low low low low low low high low low low low low low low high
+ high
+ low low low low low low low low low low high low
+ low low low low low low low low low low low low
+ low
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine_sub0 fine_sub1 fine_sub2 fine_sub3 dco_en p0 p1 p2 s0 s1 akita_logic_bridged

.control
set num_threads=1
tran 1p 20n 0 10p
let fine = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5) + 64*v(fine6)) / vdd_value
let sub = (v(fine_sub0) + 2*v(fine_sub1) + 4*v(fine_sub2) + 8*v(fine_sub3)) / vdd_value
let band = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4)) / vdd_value
let p = (v(p0) + 2*v(p1) + 4*v(p2)) / vdd_value
let s = (v(s0) + 2*v(s1)) / vdd_value
let enable = v(dco_en) / vdd_value
foreach when 1.5n 5n 9n 11n 15n 19n
  let fine_at = -1
  let sub_at = -1
  let band_at = -1
  let p_at = -1
  let s_at = -1
  let enable_at = -1
  meas tran fine_at find fine at=$when
  meas tran sub_at find sub at=$when
  meas tran band_at find band at=$when
  meas tran p_at find p at=$when
  meas tran s_at find s at=$when
  meas tran enable_at find enable at=$when
  echo "codes_$when = $&fine_at $&sub_at $&band_at $&p_at $&s_at $&enable_at"
end
.endc
.end
