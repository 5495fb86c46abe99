# Model bench

The model bench (`benches/model_bench.py`, the command bench `model`) measures every analog block at its corner with short ngspice runs, fits the real-number models of model/ to those runs, and then runs the model top with the product logic in Icarus. The model starts from reset at N = 20 (5.0 GHz) with no overrides, so the lock time includes the band search, pull-in, trim and H measurement. After lock the reference phase is modulated at a series of offsets, and the closed-loop transfer gives the bandwidth and peaking. Every figure comes from a simulation of this corner, and nothing is carried over from another bench or corner.

Each block run is a deck of its own, written by the script into a folder under $SIGNOFF_DIR. It includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the SPICE levels in design/, so the corner's models, temperature and the parameters cscale, rscale and wscale all reach the cells. Every run is a trapezoidal transient from zero with `uic`, one ngspice thread, and ends with the end-of-run check of the loop bench (`finished_steps`), since the kit can abort with exit code 0. Waveforms are read back with wrdata, and the figures are taken in Python by benches/model/fit.py.

## Block runs

| Parameter | Run | Source and load | Measurement |
|---|---|---|---|
| dco_period_fine0_ps, dco_period_fine127_ps | 64 runs, every band at fine 0 and 127 | codes through 1 kΩ and 10 fF, enable with a 20 ps edge; clk into outdrv and the lane (200 fF × cscale, 1 fF × wscale), div into presc45 dividing by 4 | mean period of clk over whole periods in a window of at least 1 ns and 3 periods that starts 2 ns after en crosses mid-supply |
| dco_fine_weights, dco_fine_curvature | 9 runs of the band nearest 5.0 GHz, at fine 0, 1, 2, 4, 8, 16, 32, 64 and 127 | as above | period in a 4 ns window that starts 2 ns after en crosses mid-supply, the mean of the least-squares slopes of the rising and of the falling clk crossings against their number; then the fit below |
| dco_sub_weights | the band nearest 5.0 GHz at the fitted law's code nearest 200 ps, with the bank off and with each sub-LSB bit alone (fine_sub 1, 2, 4 and 8) | as above | period in a 4 ns window from a line fit to every clk edge, read against the fine law's runs at fine 0 and 127 (see Sub-LSB bank) |
| dco_supply_slope | band nearest 5.0 GHz at fine 64, supply at 0.97, 1.00 and 1.03 times vdd | as above, with every supply and code level scaled | least-squares slope of period against supply, over the period at vdd |
| (printed only) dco_pushing_mhz_per_mv, ripple_for_40dbc_mv, dco_ground_pushing_mhz_per_mv, ground_ripple_for_40dbc_mv | the band and fine code nearest 5.0 GHz, vdd_dco 10 mV below and above vdd, then vss_dco 10 mV below and above 0 V | as above, with one of the DCO's rails alone moved and the codes, enable and loads on vdd and vss | slope of frequency against that rail from 4 ns line-fitted periods (see Supply pushing) |
| dco_temp_slope | the same point at the corner's temperature and 20 °C above it (below it at 125 °C) | as above | (T2 - T1) / (T1 (t2 - t1)) |
| dco_start_cycles | the nominal supply run | as above | time from en crossing mid-supply to the first rising edge of div that swings from below 10% to above 90% of the supply, in settled periods |
| outdrv_delay_ps | the nominal supply run | clk from the DCO's buffer, lane load | mean of the rising and falling delays from clk to clk_out over the window |
| divider_delay_ps | divider (presc45 and swallow) at N = 16 with 200 ps and 170 ps inputs | square source through 50 Ω and a kit inverter sized like the DCO's div buffer; div_clk loaded by the TDC's first two line stages and an arbiter flop | see below |
| tdc_thresholds_ps, tdc_early_ps, tdc_splits_ps, tdc_early_split_ps | staircases of 1.2 ns cycles, each threshold from below and from above (tdc_stair); the line alone | reference from a 50 ohm source with 50 ps edges into refbuf, which drives the TDC stop; start driven as div_clk is, through swallow_inv2 and swallow_inv4 with 1 fF × wscale; therm and early with their wire loads | see below |
| refbuf_delay_ps | the retime run | reference through 50 Ω into refbuf; therm and early loaded by the retiming flops | mean delay from the ref_in pin crossing mid-supply to the rising ref_clk crossing |
| retime_edge, retime_delay_ps | the retime run | as above | the direction of the ref_clk crossing that precedes every q crossing, and the mean delay from it |
| fit_fmin_hz, fit_fmax_hz | the band runs | | 1/T at band 31 fine 127 and band 0 fine 0 |

The band nearest 5.0 GHz is the one whose period at fine 64, linear between fine 0 and 127, is nearest 200 ps. The time step is at most 4 ps and at most a fiftieth of the period, as in the dco bench. The settling time of 2 ns was chosen from a 12 ns run at tt (band 8, fine 64), in which the period read from 2 ns after the enable is within 0.03% of the period read later, while a window starting at 1 ns reads 0.1% long.

### Fine law

Each fine bit switches in its own pfet loads, so the period of a band is T0 + (T127 - T0)·(x + q·x·(1 - x)) in the share x of the bank's load that is on (Block models, DCO). A single bit k reads y = (T(2^k) - T(0)) / (T(127) - T(0)) = a + q·a·(1 - a), where a is its share. The seven readings give seven shares for any q, and the fit takes the q at which the shares add up to one, found by bisection between -0.1 and 0.1. The weights are the shares times 127. The fit fails on a missing run, a bit that does not slow the ring or alone slows it as much as the whole bank, readings that need a bend beyond ±0.1, and a bank that is not monotonic (a share not above the sum of the shares below it). A bit of 0.15 ps needs its period to about 0.003 ps, so these runs take 4 ns windows and fit a line to every edge rather than take the span between the first and last. The nine runs add 60 ns of simulated time to the 250 ns of the other DCO runs. By that share they took about 49 s of the 252 s of DCO CPU in the tt run below, on a loaded machine.

The law was checked against DCO runs made outside the bench with the bench's own deck and the period measurement of these runs, at the band nearest 5.0 GHz and nine codes from 8 below to 8 above the code that gives 5.0 GHz. The fits are those of `make fits`. The worst single step is the worst of the three steps next to that code, from the code below to two above.

| Figure | tt, band 8 | ss, band 2 | ff, band 19 |
|---|---|---|---|
| fine code nearest 5.0 GHz | 87 | 82 | 85 |
| dco_fine_weights | 0.914 2.000 4.000 8.013 16.040 32.004 64.030 | 0.904 2.001 3.994 8.008 16.020 32.026 64.047 | 0.925 2.001 4.019 8.018 16.018 32.013 64.005 |
| dco_fine_curvature | 0.0106 | 0.0079 | 0.0104 |
| worst single step, fitted law against the transistors | +2.5% | -1.3% | +2.4% |
| worst single step, straight line against the transistors | +10.7% | +10.5% | +11.0% |
| slope over 4 codes either side, fitted law against the transistors | +0.6% | +0.2% | +0.4% |

The steps into odd codes are short and the carries long because fine0 has 5 fins where the other bits have 5.5 a code, and the weights of the tt fit lie within 0.03 codes of the fin shares (5, 11, 22, 44, 88, 176 and 352 of 698). The transistor periods of the check have about 1% of noise on a single step. The straight line already matches the slope over several codes within 1%, so the fitted law changes the single steps and leaves the trimmed g nearly as it was (trim_bench.model_g at band 8 of the tt fit gives 0.4706, and 0.4712 with binary weights and no bend).

### Sub-LSB bank

Each bit of the sub-LSB bank is read at the fine code where the loop holds it in lock, the code of the fitted fine law whose period is nearest 200 ps on the band nearest 5.0 GHz (printed as dco_sub_code). That code's run with the bank off gives T(b), and a run with one sub bit set gives y = (T(sub) - T(b)) / (T(127) - T(0)). The code's own load share x_b comes from the fitted fine weights, and the bit's load share a solves x_b + a + q·(x_b + a)·(1 - x_b - a) = x_b + q·x_b·(1 - x_b) + y with the bend q of the fine law. The weight of the bit in fine codes is 127·a, which is what the DCO model adds to the fine code's own load. The five runs add 33 ns of simulated time, and the base run is left out when the code is one of the fine law's own codes. The fit fails on a missing run, a bit that does not slow the ring or alone slows it as much as the whole fine bank, and a bit that would take the code beyond fine 127. `dco_sub_unit_codes` is the bank's span over its 15 steps. The bank's DNL is the dco bench's figure and is not judged here.

Before commit 6951909 the bits were read at fine 0. At ff they weigh more at the lock code than there, which put the model's DCO about 0.2 fine codes fast in lock (the failure note on the agreement at ff). DCO runs at every corner, made outside the bench with its deck (12 ns long) and its period measurement, on the header and cells kept from the whole CI run of 5e2b5be, gave these weights, read with this fit against that run's fine law:

| Corner, band, code | at the lock code | at fine 0 (fit of the CI run of 5e2b5be) |
|---|---|---|
| tt, 8, 57 | 0.1746 0.3299 0.5807 1.2276 | 0.1554 0.3092 0.6138 1.2244 |
| ss, 2, 53 | 0.1495 0.3210 0.6103 1.2264 | 0.1601 0.3099 0.6266 1.2403 |
| ff, 19, 58 | 0.1598 0.3080 0.6209 1.2282 | 0.1162 0.2541 0.5513 1.1177 |
| ss_wire2, 2, 49 | 0.1557 0.3142 0.5952 1.2256 | 0.1633 0.3715 0.6559 1.2579 |

### Supply pushing

The DCO has a supply and a return of its own (vdd_dco and vss_dco) in the analog top, so its pushing is measured with one of them alone moved. Two runs at the band and fine code nearest 5.0 GHz (the code of `dco_fine_5ghz`) set vdd_dco 10 mV below and above the corner's supply, and two more set vss_dco 10 mV below and above 0 V, while the code sources, the enable, outdrv and the prescaler stay on the corner's vdd and vss. `dco_pushing_mhz_per_mv` is the slope of frequency against vdd_dco and `dco_ground_pushing_mhz_per_mv` the slope against vss_dco, each positive when the ring speeds up as its rail rises, so the second is negative. A ripple of amplitude A at f_r outside the loop's bandwidth modulates the frequency by K·A and gives two sidebands of 20·log10(K·A / (2·f_r)) dBc, so `ripple_for_40dbc_mv` = 2·f_r·10^(-40/20) / |K| is the peak ripple on vdd_dco at f_r = 250 MHz that keeps the tone at -40 dBc, and `ground_ripple_for_40dbc_mv` the same on vss_dco. These figures are printed only and are not in the parameter file. tests/test_model_bench_pushing.py checks them on a ring law with unequal slopes on the two rails, that each run moves one rail alone, and that a missing run or a rail that moves nothing fails. The model's dco_supply_slope is still fitted from the runs with every supply scaled together, which is what the model's vdd input stands for.

### Divider and TDC

The prescaler ends a count on a falling input edge, so the gate delay from that edge is constant while the delay from the preceding rising edge grows with the input period. The divider is run at two input periods, and the delay is taken from whichever edge (rising or falling, plus whole periods) gives the same gate delay in both runs within 3 ps. The parameter is the delay from the rising input edge at 5.0 GHz, because the divider model counts rising edges. At tt the gate delay from the falling edge is 67.8 ps and the delay from the rising edge 167.2 ps.

The TDC's thresholds come from the tdc bench's own measurement, the staircases of benches/tdc_stair.py (Reference buffer, TDC and retiming flops, Testbench), called with this bench's header and cells in tdc_stair/ of the run folder. Every threshold of the 16 flops and of early is measured from below (the flop's previous bit 0) and from above (1), each side to within 0.05 line steps. The fit takes cycles of 1.2 ns with the reference high for 600 ps and the start source falling 350 ps after the reference source, where the tdc bench takes the product's 4 ns, because the fit needs the thresholds alone and the short cycles need about half the time steps at tt (ff was not measured alone). At ss_wire2 the two agreed within 0.38 ps on every threshold (at most two thirds of a bracket, 0.03 ps on average) with hysteresis_lsb 0.0249 against 0.0240, and the fit's staircases took 649 s of CPU against 788 s (the staircases alone, run outside CI on the working tree of 9886e7e with the flop of commit 151cd41). The fit file carries the midpoint of each threshold (tdc_thresholds_ps, tdc_early_ps) and the split between the two sides (tdc_splits_ps, tdc_early_split_ps), and the thresholds of both sides are written to tdc_thresholds.txt.

The fit is checked against the line's own stage delay, from the same deck of the TDC alone that the loop bench uses for its TDC step (a single start edge, the reference held low, tap 0 to tap 14). The mean step of the thresholds from the second to the last (tdc_inner_lsb_ps) must lie within 5% of it, and the bench fails otherwise. The first bin is left out because it reads 1.4 to 1.7 line steps wide at every corner. tdc_lsb_ps, the mean step over all 15 bins, is what the transfer's amplitude is scaled by.

The retiming flops are judged on one run of their own (Bench.tdc_run): a warm-up cycle and 12 cycles of 640 ps whose source offsets lie in the middle of codes 2, 10, 4, 13, 6, 15, 1, 11, 8, 14, 3 and 9 of the staircases' midpoints, so that the word changes every cycle and every word settles before the capture. The reference is high for 320 ps of each cycle and the start source falls 220 ps after the reference source edge, and therm and early are loaded by the retiming flops. Every q crossing after the first cycle is paired with the last ref_clk crossing before it, of either direction. All of them must follow crossings of one direction, within 80 ps, and that direction is retime_edge. The latency is also read from the words. The logic reads q at each rising ref_clk crossing, and the latency is the only shift L, from 0 to 3 cycles, for which the word read in cycle n + L is the TDC word of cycle n in every settled cycle of the run. A capture on the falling edge must give 1 cycle and one on the rising edge 2, and the bench fails otherwise. The retime model captures on the edge that the file names, so the model's logic sees the same latency.

## Parameter file

The fit is written to model_params.txt in the run folder, in the format of the parameter file described in Block models (Parameter file), with a comment line that names the corner and the run folder. The writer refuses a missing, extra or non-finite value, and the reader (benches/model/params.py) refuses a missing, repeated, unknown or garbled key.

`make fits` runs the block measurements alone (`--fit-only --corner X`, header and netlist from the locked limits and build/netlist) at ss, tt and ff, and writes tests/cases/model_fit_ss.txt, model_fit_tt.txt and model_fit_ff.txt for the logic bench. The first line of each file names the target, the run folder and the commit.

## Model runs

benches/model/model_tb.sv instantiates akita_model_top with the corner's vdd and temperature, and presets the loop through the register block. It writes RATIO (N = 20) and clears BAND, INTEGRATOR, GAINS and CTRL (every override low) over the APB bus, with its own bus clock, while rst_n is low. Reset is released at 20.3 ns. The testbench writes one line a reference cycle to trace.txt (time of the ref_clk edge, state, band, fine, code, integrator, locked, lock_lost), and the run fails if locked has not risen within 10 µs. The TDC range assertion is armed 200 cycles after lock.

The reference edges are then moved by A sin(2πk/M) plus a uniform dither of ±1 TDC LSB from a fixed seed, with k the reference cycle and M = f_ref/fm an integer. Twenty-one offsets are run in turn, from 1.0 to 31.25 MHz (M = 250, 200, 167, 125, 83, 63, 50, 36, 31, 28, 25, 23, 21, 19, 17, 15, 13, 12, 11, 10, 8), each for 300 settling cycles and then at least 4000 cycles of whole modulation periods. A is 3 measured TDC LSB (the mean step of the fitted thresholds). For every cycle the testbench records the rising edges of ref_clk and div_clk. Python fits an offset, a linear drift and a sinusoid at fm to each record over the measured cycles, and H is the ratio of the divider's complex amplitude to the reference's. The dither is needed because without it the TDC and fine-code quantization fall into patterns locked to the tone, and |H| then moves by 1 to 2 dB from one offset to the next. Without dither the tt fit gave 7.8 MHz, and 2.5 LSB with dither gave 8.0 to 9.7 MHz over four seeds at 400 measured cycles, against 9.3 to 10.0 MHz at 3 LSB and 1000 cycles. With the ss fit of the final logic, seeds 1 to 4 at 1000 cycles gave 11.45 to 11.62 MHz and 1.07 to 1.43 dB of peaking, and at 3000 cycles 11.40 to 11.79 MHz and 1.13 to 1.30 dB, so the bench measures 4000 cycles a tone.

bandwidth_mhz is the first offset at which |H| falls below -3 dB, interpolated in dB over log frequency between the two neighbouring offsets, and bandwidth_last_mhz the last such crossing (the two differ only when quantization makes |H| cross -3 dB more than once). peaking_db is the largest |H| over the offsets in dB, or 0 when none is above 0 dB. The calculation fails on a missing or repeated cycle, a divider edge more than 1 ns from its reference edge (a slip), an applied modulation that is not found in the record, |H| below -3 dB at the lowest offset or above it at the highest, and a response at the lowest offset whose real part is not positive, which would mean a swapped sign.

The bench fails when a simulation fails, when vvp exits non-zero, when any model assertion fired (model_errors or an error line in the log), or when lock_lost is set at the end of the run.

## Spurs at any offset

After the run from reset, the model top is run again from presets at eight settled fractions of a fine code (0.02, 0.05, 0.1, 0.25, 0.5, 0.75, 0.95 and 0.98), each as its own vvp run of benches/model/spur_tb.sv compiled once. A fraction is set by offsetting the model DCO's frequency. Every period of the fit is scaled by one factor, so that the load the loop needs at 5.0 GHz lies at that fraction of the step from the fine code nearest 5.0 GHz (at the band nearest it) to the next code, in the fitted law. The testbench writes RATIO (N = 20), BAND (that band), GAINS (the Kp and Ki that the trim of the run from reset chose) and CTRL with BAND_OVR and GAIN_OVR while rst_n is low, and releases reset. The integrator is left to pull-in. A preset integrator sends the logic straight to tracking with the phase that the divider happens to start at, and the tracking gains did not pull that in within 1,000 cycles. The reference is a steady 250 MHz.

Once locked has risen (within 8 µs), the run settles for 512 reference cycles and then records the reference and divider edges of 16,384 cycles (65.5 µs). Every cycle of the record must be locked, and the run fails on a model error, an error line in the log, lock_lost, a slip (a divider edge more than 1 ns from its reference edge) or a missing cycle. The settled fraction printed for each run is the mean integrator over the record less the whole code. It differs from the fraction of the load step wherever the fine code in use has a step other than one code of load (0.914 codes for fine0 and 1.099 for the carry from 71 to 72 at tt), because the sub-LSB bank makes up that difference, and the PI filter's hysteresis chooses which of two fine codes is in use.

The divider edge is every N-th output edge delayed by the divider's fixed delay, so the divider edge less the reference edge samples the output's time error x once a reference cycle. benches/measure/spur.py takes the mean alone out of x, windows the phase 2π·f_out·x with a five-term flat-top window and reads each bin as the level of a phase modulation tone, 20·log10(β/2) dBc. `spur_any_dbc` is the largest bin from 100 kHz to 125 MHz over all fractions. The bins are 15.26 kHz apart and the window's main lobe ends 5 bins out (76 kHz), so 100 kHz lies 6.55 bins from zero, outside it. A tone anywhere from 100 kHz up reads within 0.01 dB at any phase (checked from 100 to 400 kHz at seven phases), and a tone from about 80 to 100 kHz spills into the band's first bin and counts, which errs high. The deterministic time error of each fraction is the rms of x from 100 kHz to 100 MHz through a Hann window over the same record, and `deterministic_rms_ps` is the largest over the fractions. The noise budget adds it to its estimate.

A drift left in the record leaks into the lowest bins, so the fitted line's rise over the record (printed for each fraction) must stay within 25 ps, and the run fails beyond that. Through the flat-top window a drift of 1 ps over 16,384 cycles reads -129 dBc at 106.8 kHz, the band's first bin, and less above it, so 25 ps stays under -100 dBc, 60 dB below the limit, and adds 0.02 ps to the rms through the Hann window. In lock the loop holds the mean frequency exactly, and the runs below drifted by 0.033 ps at most.

Before commit a5e0f32 the record was 2,048 cycles (8.2 µs, 122 kHz bins) with the mean and the linear drift taken out. The main lobe then covered the whole range below 0.6 MHz, and a tone at 100 to 150 kHz read from 10 dB low to 5 dB high depending on its phase.

### Runs of the spur part

The spur part alone was run on the committed fits tests/cases/model_fit_tt.txt and model_fit_ss_wire2.txt, by a script outside the project that calls run_model, report_model and report_spurs of benches/model_bench.py, as the bench does after its block fit. The trim of the run from reset chose Kp = 305/1024 and Ki = 296/65536 at tt and 405/1024 and 393/65536 at ss_wire2. Before is commit 92bed08, after is commit a5e0f32. The two corners ran side by side on a machine loaded with other runs (load average 7 to 9 on 8 cores), so the CPU times are high by an unknown share.

| Figure | tt before | tt after | ss_wire2 before | ss_wire2 after |
|---|---|---|---|---|
| spur_any_dbc (fraction, offset) | -48.41 (0.02, 34.91 MHz) | -52.75 (0.98, 28.95 MHz) | -47.13 (0.05, 30.76 MHz) | -55.20 (0.98, 29.34 MHz) |
| largest spur from 100 kHz to 1 MHz, over the fractions | | -68.5 dBc (0.55 MHz) | | -65.5 dBc (0.98 MHz) |
| deterministic_rms_ps (fraction) | 0.4154 (0.02) | 0.4133 (0.98) | 0.7255 (0.75) | 0.7172 (0.75) |
| largest fitted drift over the record | | 0.021 ps | | 0.033 ps |
| spur_cpu_s | 12.5 | 74.5 | 14.0 | 67.9 |

Every fraction now reads -52.8 to -64.0 dBc at tt and -55.2 to -57.2 dBc at ss_wire2, all at 29 to 66 MHz, where the old record gave -48.4 to -56.2 and -47.1 to -49.9 dBc. The content there is the proportional step's limit cycle round the TDC threshold (the failure note on the TDC's dead zone), and it is spread over about a MHz rather than a line, so its level in one bin falls as the bins narrow, by up to 9 dB for eight times the cycles. Summed within 0.5 MHz of the largest bin, the same records give -48.5 dBc at tt and -49.8 dBc at ss_wire2 as one tone, against the old readings of -48.4 and -47.1 dBc. A line keeps its level at either length (Tests). spur_any therefore reads this spread component 4 to 8 dB lower than before, and its margin at 29 to 66 MHz is that much larger than a 122 kHz resolution would show.

The deterministic time error fell by 0.5% at tt and 1.1% at ss_wire2. Its content lies well above 100 kHz at every fraction, so neither the longer record nor the mean alone changes it much, and the jitter figure moves by less than 0.01 ps.

The whole bench at tt, `signoff sim signoff/akita.toml model --corner tt -j 2` on commit 9f03e1b (the measurement of a5e0f32 and its pages), gave spur_any_dbc = -57.74 dBc at 31.28 MHz (fraction 0.98), -57.7 to -62.7 dBc at every fraction, at most -67.2 dBc from 100 kHz to 1 MHz, and deterministic_rms_ps = 0.4227 (fraction 0.02), with drifts of 0.016 ps at most. Summed within 0.5 MHz of its largest bin, the worst fraction gives -52.7 dBc as one tone. The whole CI run of df851e3 gave -50.35 dBc at tt with the old record. The rest of the bench's figures at tt were those of that CI run: lock_time_us 3.622, bandwidth_mhz 9.957, peaking_db 0.757 and jitter_ps 1.0407 (noise 0.9510 ps, deterministic 0.4227 ps). The CPU was 1,216.2 s for the block fit, 59.3 s for the run from reset, 84.9 s for the spur part and 107.2 s for the budget, and the run took 24 minutes. signoff ended it with exit code 1 because the three rows of the fractional mode, which is not built, had no figure. ss, ff and ss_wire2 were not run as whole benches.

Each fraction's vvp run now covers about 17,000 reference cycles instead of about 2,670 (pull-in to lock in 108 to 118 cycles, 512 of settling and the record). The cost is the model's own events, 40 DCO edges a reference cycle through the DCO, divider and output driver models, and the logic. The testbench's trace and phase lines take 0.12% of the instructions (callgrind, 1,000 recorded cycles with and without the trace), the settling 3% of the cycles, and one compiled image serves every fraction. The spur part went from 12.5 to 74.5 CPU-seconds at tt, about 60 s more a corner.

## Figures

| Figure | Meaning |
|---|---|
| lock_time_us | time from reset release to the ref_clk edge at which locked rises |
| bandwidth_mhz | -3 dB frequency of the closed-loop transfer after trim |
| peaking_db | largest closed-loop gain after trim |
| bandwidth_last_mhz | last -3 dB crossing |
| band, band_step | band in use at the end of the run and the measured H |
| trim_g, kp, ki | trimmed g and the gains in use |
| dco_band_5ghz, dco_f64_ghz, dco_lsb_mhz, tdc_lsb_ps | checks of the fit against the dco and tdc benches |
| tdc_line_lsb_ps, tdc_inner_lsb_ps, tdc_inner_over_line | the line's stage delay, the fitted mean step from threshold 2 to 16, and their ratio (within 5%) |
| tdc_thresholds_from_below_ps, tdc_thresholds_from_above_ps, tdc_hysteresis_mean_ps, tdc_hysteresis_range_ps, tdc_early_hysteresis_ps, tdc_hysteresis_lsb, tdc_stair_cycles | the thresholds of each side of the history, their difference, the largest difference over the mean step, and the staircases' cycles |
| dco_fine_weights, dco_fine_curvature | the fitted fine law |
| dco_fine_5ghz, dco_fine_slope_ps, dco_fine_mean_slope_ps | the fitted law's code nearest 5.0 GHz at the band nearest it, its slope over 4 codes either side and its mean slope |
| retime_latency_cycles | reference cycles from a TDC word to the rising edge at which the logic reads it, with the capturing edge printed beside it |
| dco_sub_code | band and fine code at which the sub-LSB bits are read |
| dco_sub_weights, dco_sub_unit_codes | fitted weights of the sub-LSB bits in fine codes, and the bank's span over 15 |
| dco_pushing_mhz_per_mv, dco_pushing_sign, ripple_for_40dbc_mv | pushing of vdd_dco alone at the band and code nearest 5.0 GHz, and the peak ripple at 250 MHz that gives a -40 dBc tone |
| dco_ground_pushing_mhz_per_mv, dco_ground_pushing_sign, ground_ripple_for_40dbc_mv | the same for vss_dco alone |
| spur_any_dbc, spur_any_offset_mhz, spur_any_fraction | largest spur from 100 kHz to 125 MHz over the settled fractions, its offset and its fraction, with one line for each fraction that also gives its fitted drift |
| deterministic_rms_ps, deterministic_fraction | largest rms time error of the model in lock from 100 kHz to 100 MHz over the fractions, and its fraction |
| *_cpu_s, *_wall_s, block_cpu_s, model_cpu_s, spur_cpu_s | time of each part |

## Results

The figures below come from the model bench of the whole sign-off run that .ci/run made on a clean clone of commit 30fc301. Every figure is the model's, fitted to that corner's block runs in the same bench.

| Figure | tt | ss | ff | ss_wire2 | Limit |
|---|---|---|---|---|---|
| lock_time_us | 3.862 | 3.806 | 3.906 | 3.710 | at most 5.0 |
| bandwidth_mhz | 10.503 | 9.726 | 9.594 | 10.013 | 8 to 12 |
| peaking_db | 0.599 | 0.693 | 0.666 | 0.670 | at most 1.5 |
| band, band_step (codes) | 8, 54 | 2, 70 | 19, 38 | 2, 70 |  |
| trim_g, kp, ki | 0.5537, 0.2979, 0.00452 | 0.5210, 0.3164, 0.00479 | 0.6538, 0.2520, 0.00381 | 0.4170, 0.3955, 0.00600 |  |
| dco_supply_slope (/V), dco_temp_slope (/°C) | -1.873, 7.37e-4 | -1.897, 3.42e-4 | -1.706, 1.10e-3 | -1.896, 3.40e-4 |  |
| dco_start_cycles | 1.31 | 1.42 | 1.23 | 1.45 |  |
| divider, refbuf, retime, outdrv delay (ps) | 167.2, 24.8, 21.9, 32.2 | 189.7, 31.5, 29.2, 44.7 | 151.8, 19.9, 16.7, 24.3 | 211.9, 34.9, 37.5, 45.6 |  |
| tdc_lsb_ps, tdc_early_ps | 6.855, -1.32 | 9.332, -1.15 | 5.193, -1.33 | 11.578, -0.31 |  |
| CPU of the block runs, of Icarus (s) | 1005, 50 | 995, 50 | 1051, 53 | 1078, 57 |  |

The TDC's LSB and early threshold are those of the fit from settled sweep cycles, which takes the midpoint of each threshold's two values (from below and from above). The block runs took 1,000 to 1,080 s of CPU at every corner, most of it the TDC's sweep.

The lock from reset at tt is plotted in doc/plots/model_lock_tt.png, made by benches/plot_model_lock.py from the trace.txt of the model bench at tt in the whole CI run of commit 30fc301 (locked at 3.86 µs).

With the fitted fine law and the retime edge, the bench was run at tt alone, outside CI, on the working tree of commit 6dc099a (`python3 benches/model_bench.py --corner tt --out RUN`). ss, ff and ss_wire2 were not run as whole benches with this law. The model runs on the ss and ff fits of `make fits` (`--params`) are in the second table.

| Figure at tt | CI run of 991340e, straight line | this run, fitted law |
|---|---|---|
| lock_time_us | 3.734 | 3.566 |
| bandwidth_mhz | 10.871 | 9.797 |
| peaking_db | 0.446 | 0.892 |
| trim_g, kp, ki | 0.4717, 0.3496, 0.00529 | 0.4619, 0.3574, 0.00540 |
| dco_cpu_s, block_cpu_s | 169.8, 356.1 | 252.4, 429.5 (machine loaded) |

| Model run on the fit of `make fits` | ss | ff |
|---|---|---|
| lock_time_us | 3.922 | 4.374 |
| bandwidth_mhz | 11.414 | 8.907 |
| peaking_db | 0.734 | 0.737 |
| trim_g | 0.4644 | 0.5479 |

The bandwidth and peaking of the model depend on where the locked integrator sits between two fine codes, and they move by more than the fine law itself would explain (the failure note on the model's transfer and the fine fraction). The changes at tt and ff (10.41 MHz in CI, 8.91 MHz here) are of that kind, since the fitted law and the straight line give the same slope within 1% at the lock code.

### With the TDC fit from both sides

The model bench was run whole at tt and ss_wire2 on commit 3101077 with the run-folder fix committed as b79d081 (`python3 benches/model_bench.py --corner C --out DIR`), with other helpers' runs on the machine. ss and ff were run as block fits only (`--fit-only`), and their TDC figures are in the agreement bench's page (Runs made).

| Figure | tt | ss_wire2 | Limit |
|---|---|---|---|
| lock_time_us | 3.834 | 3.710 | at most 5.0 |
| bandwidth_mhz | 10.752 | 10.013 | 8 to 12 |
| peaking_db | 0.592 | 0.670 | at most 1.5 |
| jitter_ps | 1.419 | 1.956 | at most 5 |
| band, band_step (codes) | 8, 55 | 2, 70 | |
| trim_g, kp, ki | 0.5449, 0.3027, 0.00459 | 0.4170, 0.3955, 0.00600 | |
| tdc_lsb_ps, tdc_inner_lsb_ps, tdc_line_lsb_ps | 6.855, 6.835, 6.751 | 11.578, 11.574, 11.464 | inner step within 5% of the line's |
| TDC hysteresis, mean and range (ps) | 4.19, 2.99 to 5.26 | 11.02, 9.75 to 12.42 | |
| tdc_cpu_s, block_cpu_s, model_cpu_s | 516, 727, 29 | 503, 720, 29 | |

The TDC part now takes about 500 CPU-seconds at every corner, against about 125 s for the 320 ps sweep, because its cycles are twice as long and every threshold is measured from both sides. The block fit as a whole went from about 350 to about 720 CPU-seconds a corner, in the model bench and in the agree bench alike.

### TDC fit from the staircases

The TDC part now calls the tdc bench's staircases (benches/tdc_stair.py), so the thresholds that the model is fitted with are those of the tdc bench at the same corner. The table compares them with the earlier fit of the TDC part (640 ps cycles, 2 ps steps, brackets of 0.8 ps, the retiming flops on therm and ref_clk). The earlier figures are from the TDC part alone on commit 92bed08 (the tt run in a worktree of that commit) (Bench.measure_tdc called by itself with the header and cells that `--corner` builds), the new ones from `python3 benches/tdc_bench.py --corner C --out DIR` on the code of commit d2cbb33 less its last change to the schedule (which drops a preset cycle that repeated the one before it), whose staircases are those of the model bench. Both ran with other helpers' runs on the machine.

| ss_wire2 | Earlier fit (ps) | Staircases (ps) |
|---|---|---|
| thresholds from below | -67.55 -54.79 -44.28 -31.64 -21.31 -8.11 2.21 14.99 25.49 38.24 48.76 61.49 71.24 83.99 94.49 107.24 | -66.65 -53.76 -43.91 -30.71 -20.69 -7.42 3.29 15.80 26.05 39.48 49.40 62.23 72.52 85.68 95.44 108.68 |
| thresholds from above | -77.30 -66.80 -54.04 -43.53 -31.64 -20.53 -8.12 2.98 15.75 26.24 38.24 49.50 61.49 71.99 84.74 95.24 | -76.20 -65.35 -53.11 -42.19 -30.29 -19.43 -6.62 4.59 16.68 27.76 39.95 50.87 63.14 73.88 86.32 97.00 |
| split of the flops, mean and range | 11.02, 9.75 to 12.42 | 10.53, 9.13 to 12.01 |
| early from below, from above, split | not printed, 15.62 split | 8.91, -6.62, 15.53 |
| mean step (16 thresholds) | 11.578 | 11.618 |
| cycles, CPU of the TDC's runs | 781 s | 298 cycles in 9 runs, 748 s, no run made again |

| tt | Earlier fit (ps) | Staircases (ps) |
|---|---|---|
| thresholds from below | -39.26 -31.01 -25.77 -17.57 -11.68 -3.99 2.03 9.57 15.57 23.80 29.80 37.30 43.32 50.81 56.81 64.31 | -38.29 -30.67 -24.61 -17.06 -11.04 -3.10 2.70 10.33 16.48 24.06 30.06 37.74 43.59 51.36 57.17 65.03 |
| thresholds from above | -42.26 -36.26 -28.76 -22.09 -15.32 -8.83 -1.73 5.05 12.57 18.57 26.06 32.04 39.56 45.56 53.06 59.81 | -41.78 -35.43 -28.15 -21.87 -14.62 -8.48 -0.79 5.78 12.71 19.22 26.31 32.91 40.00 46.57 53.66 60.41 |
| split of the flops, mean and range | 4.19, 2.99 to 5.26 | 4.21, 3.50 to 5.38 |
| early from below, from above, split | not printed, 6.71 split | 2.70, -3.95, 6.65 |
| mean step (16 thresholds) | 6.855 (midpoints of the committed fit) | 6.850 |
| cycles, CPU of the TDC's runs | 751 s | 310 cycles in 9 runs, 1,165 s, five runs made again at 10 ps |

At tt five of the nine runs (the first coarse run and the first run of each of the first four fine staircases) stopped at 100 ps steps and were made again at 10 ps, which is why the tt staircases cost 1.6 times those of ss_wire2. The staircases read every threshold 0.4 to 1.7 ps higher from below and 0.9 to 1.9 ps higher from above than the earlier fit at ss_wire2, and 0.3 to 1.2 ps and 0.1 to 1.0 ps at tt. The shift is nearly common to all thresholds, so the splits and the mean step agree within 0.5 ps and 0.04 ps at ss_wire2 (0.02 ps in the mean split at tt), but it is larger than the brackets of either fit. The decks differ in the cycle length (4 ns against 640 ps), in the retiming flops, which the staircases leave off therm and ref_clk, and in the time step, and which of them moves the thresholds was not traced. The splits alternate between about 9.4 ps at odd thresholds and 11.6 ps at even ones, the line's rising and falling taps.

### With the sub-LSB bank

The bench was run whole at tt on commit 6d63eb5, the merge of the DCO revision and of the logic's sub-LSB drive (`python3 benches/model_bench.py --corner tt --out DIR`), and as block fits alone at ss, ff and ss_wire2 on the same commit (`--fit-only`), two at a time, with other helpers' runs on the machine. Those fits are the committed tests/cases/model_fit_*.txt. The spurs, transfer and budget were not run at ss, ff and ss_wire2.

| Figure | tt | ss | ff | ss_wire2 |
|---|---|---|---|---|
| band and fine code nearest 5.0 GHz | 8, 57 | 2, 53 | 19, 58 | 2, 49 |
| dco_sub_weights (fine codes) | 0.1553 0.3092 0.6138 1.2245 | 0.1601 0.3099 0.6266 1.2403 | 0.1162 0.2541 0.5513 1.1939 | 0.1632 0.3714 0.6558 1.2579 |
| dco_sub_unit_codes | 0.1535 | 0.1558 | 0.1410 | 0.1632 |
| dco_pushing_mhz_per_mv (positive: faster with vdd_dco) | 9.344 | 9.464 | 8.505 | 9.494 |
| ripple_for_40dbc_mv (peak, at 250 MHz) | 0.535 | 0.528 | 0.588 | 0.527 |
| dco_supply_slope (/V), every supply scaled | -1.8675 | -1.8906 | -1.6963 | -1.8845 |
| dco_cpu_s, block_cpu_s | 322.6, 987.6 | 321.6, 959.7 | 341.3, 1024.9 | 296.4, 953.5 |

At tt the model locked in 3.626 µs with 10.314 MHz of bandwidth and 0.654 dB of peaking (trim_g 0.5537, kp 0.2979, ki 0.00452, band 8, band step 56). The spur runs gave spur_any_dbc = -25.45 dBc at 0.122 MHz (fraction 0.98), -25.5 to -29.7 dBc at every fraction but 0.02 (-49.8 dBc), and deterministic_rms_ps = 1.65 ps at the fraction 0.75, against the row's -40 dBc (the failure note on the TDC's dead zone). jitter_ps was 1.91 ps (Noise budget). The CPU of the model parts was 55.6 s for the run from reset, 8.1 s for the eight spur runs and 81.8 s for the budget, so the whole bench took 1,133 s of CPU at tt. The four sub-LSB runs and the two pushing runs hold 10.2% of the DCO runs' time steps, about 33 s of the 322.6 s of DCO CPU at tt, and the spur runs add 8 s, about 41 s a corner in all. The DCO runs of the revised cell took 322.6 s against 252 s on commit 6dc099a, which was measured on a loaded machine.

Before the revision, the pushing runs were made once with Bench.measure_pushing on the DCO of commit 4976f7a and the committed fits of the time (band and code from those fits), in a copy of the tree whose dco deck had no sub-LSB bank: 9.289, 9.422, 8.482 and 9.445 MHz/mV at tt, ss, ff and ss_wire2 (0.538, 0.531, 0.590 and 0.529 mV of ripple for -40 dBc), which matches the revised cell within 0.6%.

## Fault

tests/faults/retime_rising_edge.patch connects the two outputs of the retime clock buffer in design/retime.spice the wrong way round, so the retiming flops capture on the rising edge of ref_clk. The TDC has not yet updated at that edge, so the flops take the word of the cycle before, and the logic reads every word one reference cycle later. The bench measures the capture edge and the latency from the transistors (retime_edge, retime_latency_cycles) and the model follows them.

The [[fault]] entry in signoff/parts/model.toml runs a short bench of its own, `make retime-check` (benches/retime_check.py), rather than a row of the specification. It builds the tt header and netlist as `--corner tt` does, in build/retime_check, and runs one TDC deck of this bench (Bench.tdc_run): a warm-up cycle and 12 cycles of 640 ps whose source offsets lie near the middle of codes of the committed tt fit, from code 0 to code 16, so that the word changes every cycle. The capture edge, the words settled before the falling edge and the latency come from Bench.check_retime, as in the block fit. The check fails unless the flops capture on the falling edge of ref_clk with the latency that RETIME_LATENCY gives that edge (1 cycle), the falling edge lying half a reference period before the logic's rising edge ("Akita-forward architecture", Blocks). On the clean tree of commit cf3199d, `make retime-check` measured the falling edge, 21.80 ps from ref_clk to q and 1 cycle of latency, with no word left out, in 59 s of CPU and wall time (53 s in an earlier run of the same script on a less loaded machine). With the patch applied to a copy of that tree, `python3 benches/retime_check.py` measured the rising edge and 2 cycles, printed "retime: capture on the rising edge of ref_clk, the falling edge expected" and exited 1, in 51 s. In `signoff run signoff/akita.toml --only faults -j 2` on commit c60c7da, the check passed on signoff's clean copy in 52 s and failed on the patched one with the same lines in 56 s. That signoff run was stopped in the whole clean spec check that it began next for the other faults, so it gave no verdict.

Before that short bench the entry expected the row lock_time to fail, which ran the whole model bench again at the four corners (about 32 CPU-minutes in the CI run of bccbb97, "Akita-forward architecture", Verification), and first it expected bandwidth_high, from the runs in the table below, made before the fine bank went to 6.5 fins a code and the fine code got its error feedback in lock. In the whole CI run of d82678e the patched model locked at none of the four corners: at tt the pull-in stays in a limit cycle, the fine code swinging between 69 and 74 and the phase error between -3 and +3 codes, until its 1000 cycles run out and the band search starts again (trace of that run, state 4 from 2.8 to 6.7 µs). An extra cycle of latency in a pull-in loop set for a fast acquisition leaves it too little phase margin. The bench then stopped at the lock time without any figure, and signoff counts a bench that exits with an error as a crash, not a catch. The bench now prints lock_time_us even without lock, as the span of the run after the release, a bound that the lock time exceeds (9.998 µs, against the row's 5 µs), and prints no bandwidth, peaking or jitter, whose rows then have no figure and fail. Runs of the model top alone (`benches/model_bench.py --params`) on the patched fits of that CI run at tt and ff printed lock_time_us = 9.998 and exited 0; on the clean tt fit it printed 4.098 µs, 10.553 MHz, 0.629 dB, 1.424 ps. The whole bench was not rerun on the patched circuit.

With the TDC fit from both sides (commit 3101077 and the run-folder fix, b79d081), the whole bench run at tt in a clone of that tree with the patch applied and `make netlists` run there (`python3 benches/model_bench.py --corner tt --out DIR`) measured a capture on the rising edge and 2 cycles of latency, passed the TDC's line check (1.0125), and the model did not lock: lock_time_us = 9.998 (the bound), with no bandwidth, peaking or jitter, so lock_time failed there as the fault entry then expected. Other corners were not run with the patch.

Earlier runs (before the 6.5-fin fine bank and the error feedback):

| Figure | tt, design | tt, with the fault | ss, retime_edge rising |
|---|---|---|---|
| retime edge, retime_latency_cycles | falling, 1 | rising, 2 | rising (set in the file) |
| trim_g | 0.4619 | 0.3579 | 0.3779 |
| lock_time_us | 3.566 | 4.110 | 5.054 |
| bandwidth_mhz | 9.797 | 19.419 | 19.641 |
| peaking_db | 0.892 | 1.840 | 0.860 |

The tt columns were whole bench runs, the second in a copy of the tree with the patch applied and `make netlists` run there. The ss column was the model alone on the ss fit of `make fits` with retime_edge changed to rising, not a run of the patched circuit.

The model's clean tt figures differ between the whole bench in CI (bandwidth 10.608 MHz) and the model top alone on that run's parameter file (10.553 MHz); the cause was not looked for.

## Words still moving at the capture

The latency is read by comparing the words that q holds at each rising ref_clk edge with the TDC's words. In the TDC bench's short cycles (ref_clk high about 180 ps, against 2 ns in the product) a TDC flop that resolves a start edge within a few ps of its threshold can still be moving when the retime flops capture. At ss_wire2 in the CI run of d82678e the last therm bit of a cycle settled from 33 ps before to 15 ps after the falling ref_clk edge (52 to 70 ps before it at ss, 72 to 100 at tt, 109 to 121 at ff), the flops missed four words, and the bench stopped with no latency and no model figures at ss_wire2. The latency now leaves out every word that did not hold its final value from 25 ps before the falling edge (fit.words_settled, with tests), and at least half of the cycles must remain: 11 of 32 are left out at ss_wire2 and none at tt, ss and ff (the coarse runs of that CI run, read again). The model bench at ss_wire2 then ran whole (see the margins table in the README).

## Tests

tests/test_model_bench_fit.py checks each block measurement against synthetic waveforms with known answers (periods, the period from both edges at two duty cycles, start cycles, rise and fall delays in both orders, slopes, band tables, TDC thresholds from a refined sweep, the divider delay from either edge, the retime edge, delay and latency for a capture on either edge, and the fine law of a bank with a light fine0 at bends of 0.012, -0.05 and 0) and that a missing, garbled, swapped or non-monotonic input fails. tests/test_model_bench_params.py checks the parameter file both ways, including retime_edge as a word, and the period of the fine law for binary weights and for a light fine0 with a bend. tests/test_transfer.py simulates a linear PI loop with one cycle of latency and passes its record through the bench's own transfer calculation: g·Kp = 0.25 and g·Ki = 0.01125 give 20.8 MHz and 1.3 dB, g·Kp = 0.165 and g·Ki = 0.0025 give 10.0 MHz and 0.62 dB (review finding R1). It also checks a first-order response with a known corner, both crossings and the peaking in both orders, and that an inverted divider phase, swapped records, a missing cycle, a garbled line and a slip fail. tests/test_model_bench_lock.py checks the lock time and the status lines of the testbench log, and tests/test_model_bench_plot.py the plot.

tests/test_measure_spur.py checks the spur measurement with phase modulation of known level: tones on a bin and between bins within 0.5 dB, a known tone within 0.1 dB, a factor of 2 in amplitude, an offset left out, tones of -35 dBc at 120 and 300 kHz on a drift of 0.9 times the bound of either sign, read within 1 dB at four phases, a tone at 100 kHz within 1 dB, the drift's rise, a drift of 1.1 times the bound that fails in both signs, the leakage of a drift at the bound under -100 dBc, the larger of two tones in both orders (also a low-offset tone at 120 kHz against one at 2.1 MHz), a tone outside the band left out, the rms in the band of a tone, of a 300 kHz tone at two amplitudes, of two tones and of white noise, and that a missing, short, garbled, non-finite or slipped record fails. tests/test_model_bench_spurs.py checks that the offset DCO needs the load of each fraction, the operating point, the gains read from the log, the worst fraction in both orders, the status and trace checks, one short spur run of the testbench at the fraction 0.5 and one out of reach, which must fail. tests/test_model_bench_fit.py also recovers known sub-LSB weights at three bends and the pushing of a known ring in both orders and both signs, with the ripple for -40 dBc, and refuses a missing run, a dead bit and unusable pushing runs.
