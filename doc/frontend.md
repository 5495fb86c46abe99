# Reference buffer, TDC and retiming flops

The frontend squares the 250 MHz reference (refbuf), measures the time from the divider edge to the reference edge with a 16-stage delay-line TDC (tdc), and retimes the code on the falling edge of the reference for the logic (retime). The leaf cells are xschem schematics: refbuf, tdc_stage, tdc_inv, tdc_clkbuf, tdc_flop and retime_flop. The TDC and the retiming flops are SPICE levels (design/tdc.spice and design/retime.spice) of those cells. The reference buffer contains 8 FinFETs, the TDC 386 with its replica, and the retiming flops 212.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| refbuf | ref_in | in | reference from the pad, 50 ohm source |
| refbuf | ref_clk | out | squared reference to the TDC, the retiming flops and the logic |
| tdc | start | in | divider edge (div_clk), rising edge measured |
| tdc | stop | in | reference edge (ref_clk), rising edge measured |
| tdc | therm0 to therm15 | out | thermometer code, therm[k] is 1 when the start edge had passed stage k |
| tdc | early | out | 1 when the start edge came before the stop edge |
| retime | d0 to d16 | in | therm0 to therm15 and early |
| retime | clk | in | ref_clk, captured on the falling edge |
| retime | q0 to q16 | out | retimed word to the logic bridges |
| tdc_stage, tdc_inv | in, out | in, out | inverting delay stage, inverter |
| tdc_clkbuf | in, ckb, ck | in, out, out | complementary clock pair |
| tdc_flop | d, ck, ckb, q | in, in, in, out | rising-edge flop |
| retime_flop | d, ck, ckb, q | in, in, in, out | falling-edge flop |

Every cell also has vdd and vss. Inside the leaf cells every driven net carries 0.15 fF times wscale, the outputs included, so every net between leaf cells (the taps, the replica, the flop clocks, therm, early and the q nets to the logic bridges) carries its wire load inside the cell that drives it, and the SPICE levels add none.

## Reference buffer

The buffer is a chain of four inverters of 2, 4, 8 and 16 fins, so the 50 ohm source sees only the two-fin input stage. ref_clk drives the first replica stage (one fin each side), the arbiter clock inverter (one fin each side), the clock buffer of the retiming flops (a four-fin inverter and a two-fin pass gate) and the logic bridge, plus the wire loads. This load is small for the 16-fin last stage, and the chain was not resized. The delay from ref_in to ref_clk is 24.9 ps at tt.

## TDC

The start edge passes an input stage and then 16 line stages (tdc_stage, 3 p fins and 2 n fins). A 17th stage loads tap15 like every other tap. The line inverts, so the start edge rises on the even taps and falls on the odd taps. Each tap feeds one tdc_flop, and the flops of the odd taps drive their therm output through a tdc_inv. therm[k] is therefore 1 exactly when the start edge had passed stage k at the sampling instant.

The stop edge runs down an 8-stage replica and then into tdc_clkbuf, whose ck and ckb clock the 16 flops. The first seven replica stages are one-fin inverters. Without a sampler load they are as fast as a loaded line stage, and the last replica stage is a line stage because it drives the clock buffer. The clock buffer makes ckb through an always-on pass gate and ck through two inverters, so the two phases cross within about 1 ps at every corner. This matters because the master pass gate stops a falling tap when ckb falls and a rising tap when ck rises, and any skew alternates the code widths.

tdc_flop is a transmission-gate master-slave flop of 18 one-fin devices with a keeper in both latches, so the outputs are static from one capture to the next. The outputs change only at the next rising stop edge, 4 ns later, and no node relies on leakage while the word waits 2 ns for the retiming flops at 125 °C. The master gate passes the tap to m while ck is low. m drives an inverter (mb), and the master's keeper is a further inverter from mb to kb with a pass gate from kb back to m that is closed while ck is high. The slave gate takes its input from mo, an inverter on kb, and the slave drives q through its own inverter with a clocked keeper back to s.

Two rules keep a sample from leaning toward the word before it. The slave opens at the very edge at which the master must resolve, while s still holds the previous word, so its input mo lies outside the loop of m, mb and kb. No node of the master keeper floats while the master is open, so none carries the level of the last capture onto m when the keeper closes. The tap sees the master gate, and through it m with the inverter's gate and the keeper gate's junctions, as in the earlier flop, so the line's stage delay is unchanged. The thresholds from below and from above agree within 0.1 ps at every corner (Testbench, flop thresholds after each word).

early comes from a further tdc_flop that samples the start pin on the stop edge, clocked through two tdc_inv. It flips about 9 ps (1.3 LSB) ahead of the 7 to 8 threshold in the tdc bench's sweep at tt, with the first flop and with the present one.

The start pulse must stay high until the flops have sampled, which is about 100 ps after the stop edge at ss. The line recovers within about 200 ps of the falling start edge, far inside the 4 ns period.

## Retiming flops

retime contains 17 retime_flop cells clocked by one tdc_clkbuf. The master is open while clk is high, so the flop captures on the falling edge, and it holds the word statically through the low phase. The slave passes the word during the low phase and closes on the rising edge, when the logic samples q. The slave has no keeper. Its node holds q for the whole high phase at every corner, and the bench checks q about 1.9 ns into the high phase.

## Operation and timing

The code e is the number of ones less 8, so equal edges at the start and stop pins read 8 ones. The TDC samples about 75 ps after the rising edge of ref_clk at tt (about 100 ps at ss). The retiming flops capture 2 ns later, on the falling edge, and the logic takes the word on the next rising edge, one reference cycle after the measurement.

| Figure | tt | ss | ff |
|---|---|---|---|
| mean LSB (ps) | 6.93 | 9.33 | 5.20 |
| offset of the 7 to 8 threshold at the pins (ps) | 7.4 | 13.8 | 6.7 |
| same offset at ref_in and the start driver input (ps) | -4.0 | -2.0 | -2.0 |
| early flips at (ps) | -0.6 | -0.2 | -1.3 |
| monotonic, missing codes | yes, 0 | yes, 0 | yes, 0 |
| ref_in to ref_clk (ps) | 24.9 | 31.7 | 20.0 |
| retime setup margin (ps) | 1911 | 1878 | 1933 |
| retime hold margin (ps) | 2028 | 2039 | 2021 |
| retime errors | 0 | 0 | 0 |

These figures come from the tdc bench runs build/sim_tdc_tt, build/sim_tdc_ss and build/sim_tdc_ff, made after the wire loads between leaf cells were counted once (the failure note on wire loads counted twice), with the earlier 290 ps sweep cycles. With the 640 ps cycles of commit 3101077, the run at ss_wire2 (`signoff sim signoff/akita.toml tdc --corner ss_wire2`) gave lsb_ps 11.80 over all 15 bins and 11.57 ps from threshold 2 to 16 (the line's stage delay is 11.46 ps), a monotonic code with no missing codes, thresholds from -71.4 to +105.6 ps, early flipping at 6.6 ps, no retime errors, 1837 ps of setup and 2055 ps of hold margin, in 5.4 minutes of wall time on a loaded machine. tt, ss and ff were not rerun with the longer cycles.

The present tdc_flop was checked with the tdc bench at tt (`signoff sim signoff/akita.toml tdc --corner tt`, commit 151cd41, about 7 minutes of wall time) beside a run of the first flop (commit 92bed08). The mean LSB stayed at 7.00 ps, the code stayed monotonic with no missing codes, and no retime error appeared. Threshold 8 moved from 9.89 to 6.89 ps and the early flip from 0.89 to -2.11 ps, one 3 ps sweep step each, because the sweep reads every threshold from below and the first flop's thresholds from below leaned toward the lower word. The retime setup margin was 1911.58 ps (1911.42 before) and the hold margin 2027.53 ps (2028.01 before), a change well inside the 4 ps time step of that run. ss, ff and ss_wire2 were not rerun with the tdc bench.

Offsets are the stop pin crossing less the start pin crossing, both at half the supply, so a positive offset means that the start edge came first. A threshold is the offset at which the code first reaches k ones, to within the step of the sweep (2 ps in these runs, 3 ps since the sweep's cycles were lengthened). The hold margin is the time from the falling crossing of ref_clk to the first change of a retime input, and the setup margin the time from the last change to that crossing.

Thresholds at tt, in ps at the pins:

| k | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| threshold | -40.6 | -32.6 | -26.6 | -18.6 | -12.6 | -6.6 | 1.4 | 7.4 |

| k | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|
| threshold | 15.4 | 21.4 | 27.4 | 35.4 | 41.4 | 49.4 | 55.4 | 63.4 |

## History of the TDC flops

The first tdc_flop, a transmission-gate master-slave flop with clocked keepers, leaned toward its own previous output when its tap was near threshold at the sampling edge. A start edge at a given offset could therefore read k - 1 ones after a word below k and k ones after a word at or above k. At ss_wire2 the two thresholds of a code lay 9.7 to 12.4 ps apart (11.0 on average, about one LSB of 11.5 ps), at tt 3.0 to 5.3 ps (4.2, about 0.6 LSB), and the early flop's 15.6 ps and 6.7 ps. These figures come from the model bench's TDC sweep run alone (its TDC part at tt and ss_wire2) on the working tree of the TDC sweep revision. The effect was not one of the short bench cycles: at ss_wire2 with 4 ns cycles and the reference high for 2 ns, a start edge 7.37 ps ahead of the reference read 7 ones twice in a row after a word of 0 ones, and 8 ones twice in a row after a word of 16. The loop in lock therefore saw a TDC with hysteresis, and the model bench measures every threshold from both sides and fits the middle.

The flop bench traced the memory to two paths into the master (the failure note on the TDC flops' memory). The slave gate opened onto mb while s still held the previous word, which gave about three quarters of the split at tt, and the clocked keeper's inner nodes floated while the master was open and kept the level of the last capture. The present flop feeds the slave from a buffer outside the master's loop and keeps the master with an always-driven inverter and a pass gate. A buffer on mb with an output inverter after the slave also removed the memory but cost 4.7 ps of retime setup margin, so the buffer takes kb instead. The present flop's split is at most 0.011 LSB at every corner, the line's stage delay did not move, and the early flop's threshold lies between its two old ones (Testbench, flop thresholds after each word).

## Testbench

benches/tdc.sp drives ref_in from a 50 ohm source with 50 ps edges and start from a four-fin kit inverter behind 50 ohm, with 1 fF times wscale on start as on div_clk. The retiming flops are clocked by ref_clk as in the loop. It is run with `signoff sim signoff/akita.toml tdc --corner X`.

The first run sweeps the source offset upward from -126 ps to +129 ps in 3 ps steps, one offset in each 640 ps cycle. The reference is high for 320 ps of each cycle, and the falling start edge is fixed 220 ps after the reference edge, so the line has recovered from it before the next rising start edge at every offset. In the earlier 290 ps cycles, with the start falling 140 ps after the reference, the next rising edge followed the falling one by as little as 77 ps, and the same kind of sweep in the model bench read the upper codes 16% narrow at ss_wire2. Every cycle follows a lower word, so the thresholds printed are those from below (see the TDC flops' history below). The code, the bubbles and early are read just before the next capture, and each point is printed as a sweep line. A threshold is the middle of the 3 ps step at which the code first reaches k ones. The second run uses the full 4 ns period and 700 ps or longer start pulses, with codes 16, 0 and 16. It checks that the TDC still holds each word when the retiming flops capture it, that the logic would sample the same word at the rising edge and 100 ps later, and that q still holds it 1.9 ns into the high phase.

| Figure | Meaning |
|---|---|
| lsb_ps | (threshold 16 less threshold 1) / 15 |
| zero_offset_ps | threshold 8 at the pins |
| zero_offset_input_ps | threshold 8 at ref_in and the start driver input |
| monotonic | 1 when the code never falls along the sweep and no code has a bubble |
| missing_codes | codes 1 to 15 that no sweep point reads |
| early_flip_ps, early_changes | offset at which early changes, and how often it does |
| refbuf_delay_ps | ref_in to ref_clk |
| threshold1_ps to threshold16_ps | thresholds at the pins |
| retime_errors | words held, sampled or kept wrongly in the full-rate run (9 checks) |
| retime_late_errors | words lost 1.9 ns into the high phase (2 checks) |
| retime_setup_ps, retime_hold_ps | retime margins |

The kit gives no operating point for the TDC at ff, so both runs start with `uic` and a 50 ps supply ramp, and the first sweep cycle is not read. The deck exits with an error when the sweep does not reach codes 0 and 16. With the 290 ps cycles a run took about 3 CPU-minutes at each corner.

### Flop thresholds after each word

benches/tdc_flop.py measures the memory of one tdc_flop. Its deck holds three copies of the TDC's input: a start source behind 50 ohm and a four-fin kit inverter with 1 fF times wscale, the input stage, four line stages with their flops (the odd ones with their tdc_inv) and a fifth stage as the next tap's load, and an arbiter on the start pin with its two clock inverters. The reference passes refbuf, the eight-stage replica and tdc_clkbuf, whose ck and ckb carry 16 flops (the line flops and eight more), as in the TDC. The flops under test are those of tap 2 (rising), tap 3 (falling) and the arbiter, and each drives a retime_flop and the 0.15 fF therm load, the tap 3 flop through its tdc_inv. It is run with `python3 benches/tdc_flop.py --corner X`, which builds the corner's header from the locked limits and reads the cells from build/netlist.

Each run has four reference cycles of 1.5 ns (the reference high for 750 ps): no start edge, so every flop holds a word below its threshold, then the start edge at the tested offset, then a start edge 200 ps ahead, so every flop holds a word above, then the tested offset again. The start pulse falls 300 ps after the reference edge, and the line has recovered long before the next cycle. Each sampler's output is read 250 ps before the next reference edge and must lie within 20% of a rail. Two runs first check that -120 ps reads below and +120 ps above every threshold after both words, and 12 runs then bisect the six thresholds together to 0.06 ps. `--product-timing` uses 4 ns cycles with the reference high for 2 ns and the start pulse 700 ps long. `--isolate-slave` feeds every flop's slave gate from an ideal copy of its input node, a diagnosis that takes the slave's load off the master. The run fails if ngspice stops early, a reading is missing or lies between the rails, or the words before the tests are not those intended.

| Figure | Meaning |
|---|---|
| stage_ps | line stage delay, half the time from tap 1 to tap 3 |
| rise_below_ps, rise_above_ps | threshold of the tap 2 flop after a lower and after a higher word, as the offset of the start source ahead of the reference source |
| fall_below_ps, fall_above_ps, early_below_ps, early_above_ps | the same for the tap 3 flop and the arbiter |
| rise_split_ps, fall_split_ps, early_split_ps | threshold from below less threshold from above, positive when a sample leans toward the previous word |
| split_lsb | larger split of the two line flops over stage_ps |

The flop of commit 151cd41 gave, at 1.5 ns cycles:

| Figure | tt | ss | ff | ss_wire2 |
|---|---|---|---|---|
| stage_ps | 6.81 | 9.28 | 5.17 | 11.52 |
| rise_below_ps, rise_above_ps | -40.28, -40.28 | -54.87, -54.81 | -30.67, -30.62 | -67.06, -67.00 |
| fall_below_ps, fall_above_ps | -32.90, -32.90 | -44.91, -44.85 | -24.93, -24.93 | -54.76, -54.70 |
| early_below_ps, early_above_ps | -12.74, -12.69 | -17.14, -17.08 | -9.81, -9.87 | -14.56, -14.50 |
| rise_split_ps, fall_split_ps, early_split_ps | 0.00, 0.00, -0.06 | -0.06, -0.06, -0.06 | -0.06, 0.00, 0.06 | -0.06, -0.06, -0.06 |
| split_lsb | 0.000 | 0.006 | 0.011 | 0.005 |

Each corner took 337 to 420 s of CPU. With `--product-timing` at ss_wire2 (817 s of CPU) every threshold came within 0.001 ps of the 1.5 ns run. The first flop gave splits of 3.22, 4.22 and 7.03 ps at tt (0.62 LSB), with thresholds of -38.88 and -42.10 ps on the rising tap, -31.14 and -35.36 ps on the falling tap and -9.58 and -16.61 ps on the arbiter, and 9.26, 11.02 and 15.23 ps at ss_wire2 (0.96 LSB). The new thresholds lie between the old pairs, within 0.5 ps of their middles at tt.
