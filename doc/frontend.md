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

The tdc bench is a command bench, benches/tdc_bench.py, run with `signoff sim signoff/akita.toml tdc --corner X` or by hand with `--corner X --out DIR`. It makes three kinds of run on the corner's header and cells: the TDC alone for the line's stage delay (benches/tdc_lsb.py, as in the loop bench), the staircases for both thresholds of every flop (benches/tdc_stair.py), and the full-rate retiming check (benches/tdc_retime.sp).

### Staircases

Every staircase cycle is the product's: a 4 ns reference period with the reference high for 2 ns. The reference comes from a 50 ohm source with 50 ps edges through refbuf, which drives the TDC stop. start is driven as div_clk is, through swallow_inv2 and swallow_inv4 with 1 fF times wscale, from a 50 ohm source with 20 ps edges, and falls 900 ps after the reference edge. therm and early carry their 0.15 fF wire loads and no retiming flops, which are checked in their own run. dt is measured in every cycle at the TDC ports (ref_clk less start, both at mid-supply), and the word is read just before the next reference edge and must be a thermometer code.

A flop whose tap is near its threshold can lean toward its own previous bit (History of the TDC flops), and it remembers nothing else. A cycle at dt therefore tests the flop whose threshold lies near dt and presets all the others. An ascending chain of cycles tests each flop from below (bit 0 in the cycle before), a descending one from above (bit 1). Each sample is filed by the previous bit that the run itself shows.

1. The coarse staircase steps the source offset by 0.6 line steps from -(9 steps + 25 ps) to 9 steps + 25 ps, upward and then downward, which brackets every threshold from both sides.
2. Each further staircase puts one cycle in the middle of every bracket still wider than 0.05 line steps: the tests from below in ascending order, then those from above in descending order. A preset cycle at an end of the range is put in wherever the brackets leave the tested flop's previous bit in doubt, and from the third staircase on before every test.
3. The source offset of a target dt is interpolated from the cycles so far. The port dt of one source offset also moves by up to 0.3 ps with the words before it, so each target's miss in one staircase corrects its source in the next. In a chain the word before a test is the outcome of the test before it, which moved dt by up to 0.6 ps at tt, so the later staircases give every test the same word before it. At most ten such staircases are run.

A run holds at most 45 cycles, and a run after the first starts with a preset cycle. The runs start from an operating point with the supply up. The transient's step grows to 100 ps between edges with chgtol at 0.1 fC (the failure note on the staircase's time step). A threshold of each side is the middle of its final bracket. The bench fails on a bracket wider than 0.05 line steps, on one whose ends overlap by more than 0.5 ps (a code that is not monotonic), on thresholds of one side that do not ascend, and on a threshold from above that lies more than 0.1 LSB over its value from below (a record with its sides crossed). The thresholds of both sides are written to thresholds.txt in the run folder, one "side flop ps" line each.

### Retiming

benches/tdc_retime.sp is the full-rate run of the earlier deck bench: a 4 ns period and 700 ps or longer start pulses, with codes 16, 0 and 16, from a kit inverter behind 50 ohm. It checks that the TDC still holds each word when the retiming flops capture it, that the logic would sample the same word at the rising edge and 100 ps later, and that q still holds it 1.9 ns into the high phase. It starts with `uic` and a 50 ps supply ramp, since the retiming flops are included.

| Figure | Meaning |
|---|---|
| hysteresis_lsb | largest split (threshold from below less threshold from above) of the 16 flops and early, over lsb_ps |
| lsb_ps | (threshold 16 less threshold 1) / 15, of the midpoints of the two sides |
| line_lsb_ps | the line's stage delay from the run of the TDC alone |
| threshold1_ps to threshold16_ps | thresholds from below at the ports |
| thresholds_from_below_ps, thresholds_from_above_ps, splits_ps | every threshold of each side, and the splits (16 flops, then early) |
| early_below_ps, early_above_ps, early_split_ps | early's thresholds and split |
| zero_offset_ps | midpoint of threshold 8 at the ports |
| monotonic, missing_codes | 1 and 0; the bench fails before it prints them otherwise |
| refbuf_delay_ps | ref_in to ref_clk, from the retiming run |
| retime_errors | words held, sampled or kept wrongly in the full-rate run (9 checks) |
| retime_late_errors | words lost 1.9 ns into the high phase (2 checks) |
| retime_setup_ps, retime_hold_ps | retime margins |
| stair_cycles, stair_runs, stair_steps, stair_cpu_s, retime_cpu_s, bench_cpu_s, bench_wall_s | size and time of the runs |

At ss_wire2 (`python3 benches/tdc_bench.py --corner ss_wire2 --out DIR`, on the code of commit d2cbb33 less its last change to the schedule) the bench gave hysteresis_lsb = 1.336, early's split of 15.53 ps over a mean step of 11.618 ps, with the flops' splits from 9.13 to 12.01 ps. The staircases took 298 cycles in 9 runs, 80,296 time steps and 748 s of CPU, and the retiming run 23 s (0 errors, setup 1,837 ps, hold 2,055 ps). At tt the bench gave hysteresis_lsb = 0.971, early's split of 6.65 ps over 6.850 ps, with the flops' splits from 3.50 to 5.38 ps, in 310 cycles and 1,165 s of CPU, because five of its nine runs stopped at 100 ps steps and were made again at 10 ps (the failure note on the staircase's time step); the whole bench took 1,199 s of CPU and 1,265 s of wall time. At ff it gave hysteresis_lsb = 0.890, early's split of 4.59 ps over 5.159 ps, with the flops' splits from 2.14 to 3.41 ps, in 324 cycles and 1,490 s of CPU, every one of its ten runs made again at 10 ps (1,525 s of CPU and 1,528 s of wall time for the bench). That is six to twelve times the aim of 2 CPU-minutes a corner. The bench was not run at ss.

The deck bench before it swept upward in 3 ps steps of 640 ps cycles and printed the thresholds from below only. It took 310 s of CPU at tt (`signoff sim signoff/akita.toml tdc --corner tt` in a worktree of commit 92bed08, run once on a shared machine), and the model bench's TDC part 751 s at tt and 781 s at ss_wire2 (Model bench, TDC fit from the staircases). Its zero_offset_input_ps, early_flip_ps and early_changes are no longer printed, its threshold figures are now those of the staircases, and its refbuf_delay_ps comes from the retiming run.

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
