# Block models

Every analog block has a real-number SystemVerilog model in model/ with the ports of its cell. The model top, akita_model_top, is the product logic akita_top with these models wired as in the closed-loop deck: ref_in passes refbuf to ref_clk, ref_clk is the TDC's stop input and the retiming clock, the retimed word goes to the logic, the logic sets the DCO codes and the divider ratio, the DCO's div output feeds the divider, whose div_clk is the TDC's start input and the logic's edge counter clock, and the DCO's clk output drives outdrv to clk_out. Every model reads its parameters from one text file, fitted by the model bench at its corner, whose path is given by the plusarg `+model_params=PATH`.

The models use a timescale of 1 ps with a precision of 1 fs, so edge times are exact far below 0.1 ps. They run in Icarus Verilog 13 (`iverilog -g2012`) and build in Verilator 5.046 with `--timing`.

## Ports of akita_model_top

| Port | Direction | Width or type | Function |
|---|---|---|---|
| ref_in | in | 1 | reference at the refbuf input, a 250 MHz clock from the testbench |
| rst_n | in | 1 | asynchronous reset of the logic, active low |
| bus_clk, bus_rst_n | in | 1, 1 | register bus clock and reset, as akita_top |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 6, 32 | APB3 requests, as akita_top |
| prdata, pready, pslverr | out | 32, 1, 1 | APB3 responses, as akita_top |
| vdd | in | real | supply in V, given to every model |
| temp | in | real | temperature in °C, given to the DCO model |
| tdc_check_range | in | 1 | high arms the TDC range assertion (see Assertions) |
| clk_out | out | 1 | outdrv output |
| band, fine, dco_en, p, s | out | 5, 7, 1, 3, 2 | logic outputs to the DCO and divider |
| state, locked, lock_lost, error_code | out | 4, 1, 1, 3 | logic status |
| code, early | out | 5 (signed), 1 | TDC code and early bit consumed by the logic |
| integrator, kp, ki, trim_g, band_step | out | 23, 12, 12, 12, 8 | logic status |
| ref_clk, div_clk, dco_clk | out | 1 | refbuf output, divider output, DCO clk output |
| ref_rise_ps, div_rise_ps, dco_rise_ps | out | real | time of the last rising edge of ref_clk, div_clk and dco_clk, in ps |
| edge_offset_ps | out | real | t(ref_clk rise) - t(div_clk rise) of the last reference cycle, in ps |
| model_errors | out | int | number of model assertions so far |

The logic ports and the registers are described in the logic document. A bench presets the loop by writing the registers while rst_n is low. The internal vss is 0.0.

## Driving the model top

ref_in can be driven by ref_source (model/ref_source.sv), which has real inputs period_ps and phase_ps and places rising edge k at k·period_ps + phase_ps, with phase_ps read when that edge is scheduled at the falling edge before it. A change of phase_ps in the first half of a reference period therefore moves the next rising edge. The source starts once period_ps is positive.

The divider-to-reference edge time of a cycle is ref_rise_ps - div_rise_ps, read after both edges of the cycle have passed. The top does this 1000 ps after every rising edge of ref_clk and gives it as edge_offset_ps, which pairs each reference edge with the last divider edge up to 1000 ps after it. A positive value means that the divider edge came first (the DCO is fast), as for the TDC code. edge_offset_ps has no meaning before the first div_clk edge. A testbench that needs every DCO edge can use dco_clk or dco_rise_ps.

## Block models

| Model | Ports | Behaviour |
|---|---|---|
| refbuf_model | ref_in, ref_clk, vdd, vss | ref_clk follows ref_in after refbuf_delay_ps, both edges |
| tdc_model | start, stop, therm[15:0], early, vdd, vss, check_range | see TDC |
| retime_model | d[16:0], clk, q[16:0], vdd, vss | captures d on the edge of clk named by retime_edge (falling in the design), q changes retime_delay_ps later |
| dco_model | band[4:0], fine[6:0], en, clk, div, vdd, vss, temp | see DCO |
| divider_model | in, p[2:0], s[1:0], div_clk, vdd, vss | presc45 and swallow together, see Divider |
| outdrv_model | in, out, vdd, vss | out follows in after outdrv_delay_ps, both edges |

Supply and temperature are real ports. Icarus 13 and Verilator 5 both take real ports, so no other path is needed. Temperature is not a port of any cell and is an extra input of the DCO model only, and check_range is an extra input of the TDC model. Only the DCO uses vdd. The delays of the other models do not follow the supply.

The TDC and retiming flops power up holding zero, a state that the cells can also hold, so no unknown reaches the logic from them. ref_clk and clk_out are unknown until their input first changes.

### DCO

The period at band b and fine code f is

    T = (T0[b] + (T127[b] - T0[b]) · (x + q · x · (1 - x))) · (1 + dco_supply_slope · (vdd - vdd_fit) + dco_temp_slope · (temp - temp_fit))

    x = (w0 · f0 + w1 · f1 + ... + w6 · f6) / (w0 + w1 + ... + w6)

where T0 and T127 are dco_period_fine0_ps and dco_period_fine127_ps, f0 to f6 are the bits of f, w0 to w6 are dco_fine_weights and q is dco_fine_curvature. The ring's period follows its load. Each fine bit switches in its own pfet loads, so x is the share of the whole bank's load that is on, and the weights are measured, not taken as powers of two. In the design fine0 has half a fin less than a whole unit (6 fins against 6.5 now, 5 against 5.5 when the law was fitted), so a step into an odd code is short of the mean step and a carry into fine1 or above long. At tt, band 8, with 5.5 fins a code, the step from fine 86 to 87 is 0.146 ps, the carry from 87 to 88 is 0.181 ps and the mean is 0.163 ps (DCO runs of 4 ns windows, listed in the model bench document). The period also bends a little with the load, by q·x·(1 - x), and q is about 0.01, which puts the middle of the band 0.05 ps above the straight line between its ends. With binary weights and q = 0 the law is linear in f. The weights and q are fitted at the band nearest 5.0 GHz and used for every band, since the fin ratios of the bank are the same in every band.

The period is evaluated again at every half period, so a change of code, supply or temperature acts from the next half period.

When en rises, the first rising edge of clk comes dco_start_cycles periods later. When en is low at the end of a half period, clk and div go low (or stay low) and the ring stops. A rising edge that falls due after en has fallen is therefore never given, and no short pulse occurs. clk and div carry the same edges.

### Divider

The divider counts rising edges of in. On the edge that ends a count, div_clk rises divider_delay_ps later, and P and S are loaded for the next count, as the swallow counters load them. div_clk then stays high for one prescaler period, 5 input cycles when the loaded S is nonzero and 4 when it is zero, and falls divider_delay_ps after the rising input edge that ends that period. A new ratio therefore acts from the count after the one in progress. The count starts from zero, so the first div_clk edge comes on the N-th rising input edge.

### TDC

At every rising edge of stop, tap k of the model holds the level that start had thresholds[k] before the stop edge, as the delay line does, and early holds the level that start had tdc_early_ps before it. For one start edge at dt = t(stop rise) - t(start rise) this gives therm[k] = 1 for every threshold below dt (therm holds as many ones as thresholds below dt, from bit 0 up) and early = 1 when dt > tdc_early_ps. A start edge that comes after the stop edge is read in the same way. A line that is full or empty gives 16 or 0 ones, and a start pulse that ends inside the line's view gives the same broken thermometer code that the cell would give.

Each TDC flop leans toward its own previous bit, as the cell's flops do (Reference buffer, TDC and retiming flops, History of the TDC flops). Tap k switches at its threshold from below, thresholds[k] + splits[k]/2, when its bit of the previous word was 0, and at its threshold from above, thresholds[k] - splits[k]/2, when it was 1. early does the same with tdc_early_ps and tdc_early_split_ps. A fit with every split 0 gives a TDC without memory.

therm and early change when the line's view closes, max(0, LSB - thresholds[0] + |splits[0]|/2, -early threshold of either side) after the stop edge, where LSB is (thresholds[15] - thresholds[0]) / 15. That is 64.5 ps in the test parameters and about 50 ps at tt, earlier than the cell's outputs (about 75 ps), and 2 ns before the retiming flops capture.

## Parameter file

Plain text with one `key value [value ...]` line per key. `#` starts a comment, and blank lines are allowed. Every key is required exactly once. A missing, repeated or unknown key, a wrong number of values, or a value that is not a plain decimal or exponent number ends the simulation with $fatal. No key has a default.

| Key | Values | Unit | Meaning |
|---|---|---|---|
| corner | 1 word | | corner of the fit (tt, ss, ff, ss_wire2) |
| vdd | 1 | V | supply of the fit |
| temp | 1 | °C | temperature of the fit |
| dco_period_fine0_ps | 32 | ps | period at band 0 to 31, fine 0 |
| dco_period_fine127_ps | 32 | ps | period at band 0 to 31, fine 127 |
| dco_fine_weights | 7 | codes | load of fine0 to fine6 in mean codes, adding up to 127 |
| dco_fine_curvature | 1 | | bend q of the period in the load share x |
| dco_supply_slope | 1 | 1/V | relative period change per volt of supply |
| dco_temp_slope | 1 | 1/°C | relative period change per degree |
| dco_start_cycles | 1 | cycles | DCO cycles lost from en rising to the first full-swing edge |
| divider_delay_ps | 1 | ps | div rising edge that ends a count to div_clk rising edge |
| refbuf_delay_ps | 1 | ps | ref_in to ref_clk |
| tdc_thresholds_ps | 16 | ps | ascending thresholds of dt at the TDC pins |
| tdc_early_ps | 1 | ps | early is 1 when dt is above this |
| tdc_splits_ps | 16 | ps | threshold from below less threshold from above, for each flop |
| tdc_early_split_ps | 1 | ps | the same for early |
| retime_edge | 1 word | | edge of clk on which the retiming flops capture, falling or rising |
| retime_delay_ps | 1 | ps | capturing edge of clk to q |
| outdrv_delay_ps | 1 | ps | in to out |
| fit_fmin_hz, fit_fmax_hz | 1 each | Hz | DCO frequency range covered by the fit |

The reader also stops with $fatal when a period is not positive, a band is not slower at fine 127 than at fine 0, a fine weight is not above the sum of the weights below it (a bank that is not monotonic), the weights do not add up to 127 within 0.01, q is outside -0.1 to 0.1, retime_edge is another word, the thresholds descend or span no time, a delay or dco_start_cycles is negative, or fit_fmin_hz is not below fit_fmax_hz. The file is read once by model_params_pkg, whatever model asks first.

## Assertions

Every assertion is an $error with a message that names the model, and it increments model_params_pkg::errors, which the top gives as model_errors. A condition that lasts is reported once when it begins.

| Model | Condition |
|---|---|
| refbuf | ref_in unknown after time 0 |
| tdc | start or stop unknown, or start unknown inside the line at a stop edge |
| tdc | while check_range is high: no start rising edge within thresholds[0] - \|splits[0]\|/2 - LSB to thresholds[15] + \|splits[15]\|/2 + LSB of a stop edge (a start edge too early, too late or missing) |
| retime | clk unknown, or d unknown at a capturing edge of clk |
| dco | en unknown after time 0 |
| dco | band or fine unknown at a half period (the period is held) |
| dco | frequency below fit_fmin_hz or above fit_fmax_hz while running |
| divider | in unknown after time 0 |
| divider | p or s unknown when a count is loaded (the load is retried at the next input edge) |
| divider | P outside 4 to 6, or N = 4P + S outside 16 to 24, when a count is loaded (the count still runs, at N or at least 8) |
| outdrv | in unknown after time 0 |

The TDC range assertion is armed by an input because the sequencer uses a saturated TDC by design during the band search and pull-in, when the divider edge is far from the reference edge. A testbench arms it where the logic relies on the TDC range, for example in lock or while it holds the divider edge near the reference edge.

Verilator is two-state, so the checks for unknown values never fire there. Its runtime stops at the first $error unless it is run with `+verilator+error+limit+N` (or Verilated::errorLimit is raised in a C++ harness).

## Simulators and build

| Command | Result |
|---|---|
| `make model` | build/model/akita_model_top.vvp, the model top and rtl/*.sv in Icarus |
| `make model-verilator` | build/model/verilator/libVakita_model_top.a, the model top built with `verilator --cc --timing --build` for a C++ or DPI harness |
| `make model-test` | runs tests/model/tb_models.sv and tests/model/tb_model_top.sv in Icarus with tests/cases/model_params_test.txt |

The delays of the models are read from the file at run time, so Verilator's ZERODLY warning is waived in each model file.

## Tests

tests/cases/model_params_test.txt is a made-up parameter set for the tests and not the fit of any corner. Band b runs at 100 + 10·b ps at fine 0 and 25.4 ps slower at fine 127, and the TDC thresholds are 8·(k - 7) - 0.5 ps, so dt = 0 reads 8 ones.

tests/model/tb_models.sv checks each model alone against known answers, with binary fine weights and no bend: the DCO period at band 10 with fine 0, 64 and 127 (200.0, 212.8 and 225.4 ps), at 0.75 V (180.0 ps) and at 125 °C (210.0 ps), its start after 3 cycles, a code change that acts within one period and the stop; the divider at N = 16, 23 and 24 with its delay and both high times; the TDC at dt = 0, ±24 ps (±3 LSB), -3 ps and at both saturated ends, and with +tdc_memory and splits of 4 ps (early 6 ps) the code at +1, -2 and +4.5 ps after a low and a full word; the delays of retime, refbuf and outdrv; and every assertion in the table, including the TDC range assertion disarmed. tests/test_model_blocks.py runs it, checks that the memory checks fail with no split, with the splits crossed and with twice them, and checks that a missing, repeated, unknown, garbled, empty or short key, descending thresholds, a band that is faster at fine 127, fine weights that are missing, short, not monotonic or do not add up to 127, a bend outside ±0.1, a missing or garbled retime_edge, a missing file and a missing plusarg each end the run with $fatal.

tests/model/tb_model_laws.sv runs the DCO and retime models alone, and tests/test_model_laws.py checks its output: the periods at band 10 and fine 0, 1, 63, 64, 86, 87, 88 and 127 for binary weights without bend (the straight line) and for weights 0.9, 2, 4, 8, 16, 32, 64.1 with q = 0.03 (217.782 ps at fine 88, and a carry from 87 to 88 steeper than the step from 86 to 87), and the retime capture on the falling edge (the word present at the falling edge, 30 ps later) and on the rising edge. It also checks that trim_bench.model_g reads the slope of this law near 5.0 GHz.

tests/model/tb_model_top.sv closes the loop through akita_top, with the band, integrator and gain presets written into its registers (band 9, integrator 45.0, Kp 338/1024, Ki 328/65536, N = 20) and checks the code in lock and the edge offset within half an LSB of the threshold between codes -1 and 0, where the filter's error in lock changes sign, the 320 output edges in 16 reference cycles, the response to a 24 ps reference step (+3 one cycle after the stepped edge, settled again within 200 cycles), and that a 300 ps step with the TDC range assertion armed reaches model_errors. Verilator runs it with `+verilator+error+limit+100`. tests/test_model_top.py runs it in Icarus and in Verilator (`--binary --timing`) and checks `make model model-verilator`. The block bench passed in Icarus (51 checks) and the top bench in Icarus and Verilator (12 checks) when the models were added.

The model bench fits the models at each corner ("Model bench"), and tests/cases holds its fits of ss, tt and ff for the logic bench. No step response of the model has been compared with a transistor run yet. The loop bench's preset finder measured 0.187 ps a code at fine 87 of band 8 at tt, against the mean of 0.164 ps a code ("Closed loop on transistors"). That slope is the single step from 87 to 88, a carry into fine3, which the fitted weights reproduce. Over 4 codes either side of the code that gives 5.0 GHz, the slope of the transistors and that of a straight line differ by less than 1% at tt, ss and ff (Model bench, Fine law). The models leave out noise, duty cycle, the TDC's metastability near its thresholds, setup and hold of the retiming flops, and the supply dependence of every delay but the DCO's period.
