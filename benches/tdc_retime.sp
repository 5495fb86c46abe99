TDC falling-edge retiming at the full rate

* codes 16, 0 and 16 in three reference periods
.param period=4n rise=250p high=2n fall_after=900p
.param offset_first=150p offset_step=0 offset_swing=-350p
.param edge=50p

Vdd vdd 0 pwl(0 0 50p {vdd})

* reference through 50 ohm into refbuf
Vref ref_source 0 pulse(0 {vdd} {rise-edge/2} {edge} {edge} {high-edge} {period})
Rref ref_source ref_in 50
Xrefbuf ref_in ref_clk vdd 0 refbuf
Cref ref_clk 0 {0.15f*wscale}

* start: rising edge offset_first ahead of the reference, offset_swing more in odd cycles,
* falling edge fall_after past the reference, squared by a kit inverter behind 50 ohm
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
tran 4p 12.4n 0 4p uic
let steps = length(time)
let last = time[steps - 1]
echo "loop_steps = $&steps"
echo "loop_end = $&last"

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

* refbuf at the second reference edge
meas tran t_ref_in when v(ref_in)=$&vhalf rise=1 from=4n
meas tran t_stop when v(ref_clk)=$&vhalf rise=1 from=4n
let refbuf_delay = (t_stop - t_ref_in)*1e12
echo "refbuf_delay_ps = $&refbuf_delay"
.endc
.end
