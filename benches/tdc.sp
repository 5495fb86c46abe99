TDC threshold sweep, early flop and falling-edge retiming

* cycle timing of the sweep, then of the real-rate check
.param period=640p rise=200p high=320p fall_after=220p
.param offset_first=-129p offset_step=3p offset_swing=0
.param edge=50p

Vdd vdd 0 pwl(0 0 50p {vdd})

* reference through 50 ohm into refbuf
Vref ref_source 0 pulse(0 {vdd} {rise-edge/2} {edge} {edge} {high-edge} {period})
Rref ref_source ref_in 50
Xrefbuf ref_in ref_clk vdd 0 refbuf
Cref ref_clk 0 {0.15f*wscale}

* start: rising edge offset_first + n*offset_step ahead of the reference in cycle n
* (plus offset_swing in odd cycles), falling edge fall_after past the reference.
* The line must have recovered from the falling edge before the next rising one, or the
* rising edge runs fast and the upper codes read narrow (by 16% at ss_wire2 in 320 ps cycles),
* so the cycle is long. The pulse is built inverted and squared by a kit inverter behind 50 ohm.
Bstart start_source 0 V = {vdd} - {vdd}
+ * max(0, min(1, (time - floor(time/{period})*{period} - {rise}
+   + {offset_first} + floor(time/{period})*{offset_step}
+   + {offset_swing}*(floor(time/{period}) - 2*floor(time/(2*{period}))))/{edge} + 0.5))
+ * max(0, min(1, ({rise} + {fall_after} - time + floor(time/{period})*{period})/{edge} + 0.5))
Rstart start_source start_in 50
Nstart_p start start_in vdd vdd pmos_lvt l=20n nfin=4
Nstart_n start start_in 0 0 nmos_lvt l=20n nfin=4
Cstart start 0 {1f*wscale}

Xtdc start ref_clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 early vdd 0 tdc
Xretime therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 early ref_clk
+ word0 word1 word2 word3 word4 word5 word6 word7
+ word8 word9 word10 word11 word12 word13 word14 word15 word16 vdd 0 retime
Ctherm0 therm0 0 {0.15f*wscale}
Ctherm1 therm1 0 {0.15f*wscale}
Ctherm2 therm2 0 {0.15f*wscale}
Ctherm3 therm3 0 {0.15f*wscale}
Ctherm4 therm4 0 {0.15f*wscale}
Ctherm5 therm5 0 {0.15f*wscale}
Ctherm6 therm6 0 {0.15f*wscale}
Ctherm7 therm7 0 {0.15f*wscale}
Ctherm8 therm8 0 {0.15f*wscale}
Ctherm9 therm9 0 {0.15f*wscale}
Ctherm10 therm10 0 {0.15f*wscale}
Ctherm11 therm11 0 {0.15f*wscale}
Ctherm12 therm12 0 {0.15f*wscale}
Ctherm13 therm13 0 {0.15f*wscale}
Ctherm14 therm14 0 {0.15f*wscale}
Ctherm15 therm15 0 {0.15f*wscale}
Cearly early 0 {0.15f*wscale}

.include $ROOT/design/tdc.spice
.include $ROOT/design/retime.spice

.control
set num_threads=1

* sweep, one offset per cycle, code read just before the next capture
let cycles = 87
let period = 640e-12
let rise = 200e-12
tran 2p 55.9n 0 2p uic

meas tran supply find v(vdd) at=1n
let half = 0.5*v(vdd)
let vhalf = supply/2
let ones = (v(therm0) gt half) + (v(therm1) gt half) + (v(therm2) gt half) + (v(therm3) gt half)
+ + (v(therm4) gt half) + (v(therm5) gt half) + (v(therm6) gt half) + (v(therm7) gt half)
+ + (v(therm8) gt half) + (v(therm9) gt half) + (v(therm10) gt half) + (v(therm11) gt half)
+ + (v(therm12) gt half) + (v(therm13) gt half) + (v(therm14) gt half) + (v(therm15) gt half)
let bubbles = ((v(therm0) lt half) and (v(therm1) gt half)) + ((v(therm1) lt half) and (v(therm2) gt half)) + ((v(therm2) lt half) and (v(therm3) gt half)) + ((v(therm3) lt half) and (v(therm4) gt half))
+ + ((v(therm4) lt half) and (v(therm5) gt half)) + ((v(therm5) lt half) and (v(therm6) gt half)) + ((v(therm6) lt half) and (v(therm7) gt half)) + ((v(therm7) lt half) and (v(therm8) gt half))
+ + ((v(therm8) lt half) and (v(therm9) gt half)) + ((v(therm9) lt half) and (v(therm10) gt half)) + ((v(therm10) lt half) and (v(therm11) gt half)) + ((v(therm11) lt half) and (v(therm12) gt half))
+ + ((v(therm12) lt half) and (v(therm13) gt half)) + ((v(therm13) lt half) and (v(therm14) gt half)) + ((v(therm14) lt half) and (v(therm15) gt half))

let offset = vector(cycles)
let code = vector(cycles)
let flop_early = vector(cycles)
let bubble_cycles = 0
let n = 1
while n < cycles
  let offset[n] = -129 + 3*n
  let t_read = (n + 1)*period + rise
  meas tran ones_now find ones at=$&t_read
  meas tran bubbles_now find bubbles at=$&t_read
  meas tran early_now find v(early) at=$&t_read
  let code[n] = ones_now
  let flop_early[n] = early_now gt vhalf
  if bubbles_now > 0
    let bubble_cycles = bubble_cycles + 1
  end
  let n = n + 1
end

* source offsets to pin offsets, from the middle cycle
let t_mid = 43*period
meas tran t_stop when v(ref_clk)=$&vhalf rise=1 from=$&t_mid
meas tran t_ref_in when v(ref_in)=$&vhalf rise=1 from=$&t_mid
meas tran t_start when v(start)=$&vhalf rise=1 from=$&t_mid
meas tran t_start_in when v(start_in)=$&vhalf fall=1 from=$&t_mid
let pin_shift = (t_stop - t_start)*1e12 - offset[43]
let input_shift = (t_ref_in - t_start_in)*1e12 - offset[43]
let refbuf_delay = (t_stop - t_ref_in)*1e12

let n = 1
while n < cycles
  let pin_offset = offset[n] + pin_shift
  let code_now = code[n]
  let early_now = flop_early[n]
  echo "sweep $&pin_offset ps, $&code_now ones, early $&early_now"
  let n = n + 1
end

if (code[1] > 0) or (code[cycles-1] < 16)
  echo "tdc sweep does not reach codes 0 and 16"
  quit 1
end

* thresholds, monotonicity and early flop
let threshold = vector(17)
let seen = vector(17)
let monotonic = 1
let early_changes = 0
let early_flip = 0
let n = 2
while n < cycles
  if code[n] < code[n-1]
    let monotonic = 0
  end
  let k = code[n-1] + 1
  while k <= code[n]
    let threshold[k] = offset[n] - 1.5 + pin_shift
    let k = k + 1
  end
  let code_now = code[n]
  let seen[code_now] = 1
  if flop_early[n] ne flop_early[n-1]
    let early_changes = early_changes + 1
    let early_flip = offset[n] - 1.5 + pin_shift
  end
  let n = n + 1
end
if bubble_cycles > 0
  let monotonic = 0
end
let missing = 0
let k = 1
while k < 16
  if seen[k] < 1
    let missing = missing + 1
  end
  let k = k + 1
end
let lsb = (threshold[16] - threshold[1])/15
let zero = threshold[8]
let zero_input = zero - pin_shift + input_shift

echo "lsb_ps = $&lsb"
echo "zero_offset_ps = $&zero"
echo "zero_offset_input_ps = $&zero_input"
echo "monotonic = $&monotonic"
echo "missing_codes = $&missing"
echo "early_flip_ps = $&early_flip"
echo "early_changes = $&early_changes"
echo "refbuf_delay_ps = $&refbuf_delay"
let value = threshold[1]
echo "threshold1_ps = $&value"
let value = threshold[2]
echo "threshold2_ps = $&value"
let value = threshold[3]
echo "threshold3_ps = $&value"
let value = threshold[4]
echo "threshold4_ps = $&value"
let value = threshold[5]
echo "threshold5_ps = $&value"
let value = threshold[6]
echo "threshold6_ps = $&value"
let value = threshold[7]
echo "threshold7_ps = $&value"
let value = threshold[8]
echo "threshold8_ps = $&value"
let value = threshold[9]
echo "threshold9_ps = $&value"
let value = threshold[10]
echo "threshold10_ps = $&value"
let value = threshold[11]
echo "threshold11_ps = $&value"
let value = threshold[12]
echo "threshold12_ps = $&value"
let value = threshold[13]
echo "threshold13_ps = $&value"
let value = threshold[14]
echo "threshold14_ps = $&value"
let value = threshold[15]
echo "threshold15_ps = $&value"
let value = threshold[16]
echo "threshold16_ps = $&value"

* full rate, codes 16, 0 and 16 in three reference periods
alterparam period=4n
alterparam rise=250p
alterparam high=2n
alterparam fall_after=900p
alterparam offset_first=150p
alterparam offset_step=0
alterparam offset_swing=-350p
reset
tran 4p 12.4n 0 4p uic

meas tran supply find v(vdd) at=1n
let half = 0.5*v(vdd)
let vhalf = supply/2
let tdc_word = 1*(v(therm0) gt half) + 2*(v(therm1) gt half) + 4*(v(therm2) gt half) + 8*(v(therm3) gt half)
+ + 16*(v(therm4) gt half) + 32*(v(therm5) gt half) + 64*(v(therm6) gt half) + 128*(v(therm7) gt half)
+ + 256*(v(therm8) gt half) + 512*(v(therm9) gt half) + 1024*(v(therm10) gt half) + 2048*(v(therm11) gt half)
+ + 4096*(v(therm12) gt half) + 8192*(v(therm13) gt half) + 16384*(v(therm14) gt half) + 32768*(v(therm15) gt half)
+ + 65536*(v(early) gt half)
let retimed = 1*(v(word0) gt half) + 2*(v(word1) gt half) + 4*(v(word2) gt half) + 8*(v(word3) gt half)
+ + 16*(v(word4) gt half) + 32*(v(word5) gt half) + 64*(v(word6) gt half) + 128*(v(word7) gt half)
+ + 256*(v(word8) gt half) + 512*(v(word9) gt half) + 1024*(v(word10) gt half) + 2048*(v(word11) gt half)
+ + 4096*(v(word12) gt half) + 8192*(v(word13) gt half) + 16384*(v(word14) gt half) + 32768*(v(word15) gt half)
+ + 65536*(v(word16) gt half)
let errors = 0
let late_errors = 0
let c = 0
while c < 3
  let expected = 131071*(c ne 1)
  let t_capture = c*4e-9 + 2.25e-9
  let t_logic = (c + 1)*4e-9 + 250e-12
  meas tran held find tdc_word at=$&t_capture
  meas tran sampled find retimed at=$&t_logic
  let t_logic = t_logic + 100e-12
  meas tran kept find retimed at=$&t_logic
  let errors = errors + (held ne expected) + (sampled ne expected) + (kept ne expected)
  if c < 2
    let t_late = t_logic + 1.8e-9
    meas tran late find retimed at=$&t_late
    let late_errors = late_errors + (late ne expected)
  end
  let c = c + 1
end
echo "retime_errors = $&errors"
echo "retime_late_errors = $&late_errors"

* retime setup at the last capture, hold after the first
meas tran t_capture when v(ref_clk)=$&vhalf fall=1 from=10n
meas tran t_early_rise when v(early)=$&vhalf rise=1 from=8.1n
meas tran t_last_rise when v(therm15)=$&vhalf rise=1 from=8.1n
let setup = t_capture
meas tran t_capture when v(ref_clk)=$&vhalf fall=1 from=2n
meas tran t_early_fall when v(early)=$&vhalf fall=1 from=4n
meas tran t_first_fall when v(therm0)=$&vhalf fall=1 from=4n
let t_settled = t_last_rise
if t_early_rise > t_settled
  let t_settled = t_early_rise
end
let t_moved = t_first_fall
if t_early_fall < t_moved
  let t_moved = t_early_fall
end
let setup = (setup - t_settled)*1e12
let hold = (t_moved - t_capture)*1e12
echo "retime_setup_ps = $&setup"
echo "retime_hold_ps = $&hold"
.endc
.end
