# Closed loop on transistors

The loop bench (`benches/loop_bench.py`, the command bench `loop`) closes the loop at 5.0 GHz (N = 20, P = 5, S = 0) with every analog block as transistors and the product logic, akita_logic, running in ngspice through d_cosim. The deck instantiates `analog_top` (design/analog_top.spice), which contains refbuf, tdc, retime, dco, divider and outdrv with the clock lane, and the bridged logic of benches/cosim. The reference comes from a PWL source with 50 ps edges through 50 Ω. The supplies vdd and vdd_dco are ramped from zero over 50 ps and the run starts with `uic`, because the latches have no operating point at -40 °C. vss is the deck's ground, and the DCO's own return vss_dco has a 0 V source of its own (vreturn_dco). The maximum step is 4 ps with trapezoidal integration.

## Logic in the deck

The shim benches/cosim/akita_logic_cosim.sv wraps the product top akita_top and acts as its host. On the falling edge of rst_n it writes RATIO, BAND, INTEGRATOR, GAINS and CTRL from the override bits that the deck gives it, on a bus clock of its own with a 20 ps period (the RTL has no delays, so the period only orders the writes). The writes are done by about 0.23 ns, before rst_n rises. The shim stops with an error line in the log and error records in its two files on a refused write, or when rst_n rises before the writes are done or with override inputs of the core that differ from the deck's bits. A rising edge on lock_lost_clear becomes one write of 1 to STATUS bit 5. d_cosim hands over the most significant bit of each Verilog port first, so the shim declares every bus in ascending order ([0:16], [0:22] and so on), which puts bit 0 first, as in the netlist. `make cosim` compiles the shim and the RTL into build/cosim/akita_logic_cosim.vvp, and ngspice finds it in the folder that it runs in (a link is enough).

benches/cosim/akita_logic_bridged.inc holds the subcircuit `akita_logic_bridged`, which puts an adc_bridge on every input (threshold vdd/2, 1 ps) and a dac_bridge on every output (20 ps edges), so every output drives the next block's own input inverter. The output delay of the d_cosim model (10 ps) stands for the clock-to-output time of the logic's flops. Its ports, in this order:

| Ports | Width | Driven by |
|---|---|---|
| ref_clk, div_clk, rst_n | 1 each | refbuf, the divider, the deck's reset source |
| q0 to q16 | 17 | the retiming flops (word[16] is early) |
| ratio_p0 to ratio_p2, ratio_s0, ratio_s1 | 3, 2 | override sources |
| band_override, band_value0 to band_value4 | 1, 5 | override sources |
| integrator_override, integrator_value0 to integrator_value22 | 1, 23 | override sources |
| gain_override, kp_value0 to kp_value11, ki_value0 to ki_value11 | 1, 12, 12 | override sources |
| lock_lost_clear | 1 | override source |
| band0 to band4, fine0 to fine6, fine_sub0 to fine_sub3, dco_en, p0 to p2, s0, s1 | 22 | outputs to the DCO and the divider |

The loop bench presets the logic through the register block, as bring-up would. Every override bit is a node of its own, tied by a voltage source to vdd or to 0 (for example `vkp_value3 kp_value3 0 {vdd}`), and the deck writes them from the values below. The shim writes them into the registers, and the top then loads band and integrator at the first rising edge of ref_clk after reset, skips the next edge, whose word was sampled while the DCO was stopped, and runs its PI filter from the edge after that.

| Override | Loop bench | Trim run |
|---|---|---|
| ratio_p, ratio_s | 5, 0 | 5, 0 |
| band_override, band_value | 1, preset band | 1, preset band |
| integrator_override, integrator_value | 1, round(65536 × preset fine) | 1, round(65536 × preset fine) |
| gain_override | 1 | 0 |
| kp_value, ki_value | round(1024 Kp), round(65536 Ki) | 0, 0 (unused) |
| lock_lost_clear | 0 | 0 |

The reset source stays high for 20 ps, falls to low and is released at 0.52 ns, before the first reference edge at 1 ns. d_cosim sets its inputs before the Verilog processes start, so a reset that is low from time zero would give the top no falling edge.

The shim writes two files in the run folder, one record for every rising edge of ref_clk while rst_n is high, each written 1 ps after the edge. akita_logic.trace holds the PI filter's whole state after the edge, in the format that benches/measure reads:

| Column | Meaning |
|---|---|
| time_ns | time of the edge |
| e, early | TDC code consumed at the edge and its early bit |
| fine, fine_sub | fine code and sub-LSB bank code driven to the DCO |
| integrator | in fine codes with ten decimals, written as x when any bit is unknown |
| residue | fraction carried by a held integrator, in 1/65536 of a code (32768 outside held cycles) |
| error_1, error_2 | the bank's stored errors, signed, in 1/2048 of a unit (limited to ±2048) |
| lfsr | state of the bank's 15-bit dither LFSR, 19037 (0x4A5D) after rst_n |
| integrator_quarter | the integrator's two bits below its 16 fraction bits, 0 to 3 |
| held_before | 1 when the last cycle held the integrator |
| bank_offset | the bank's offset above fine registered at the edge, signed, in 1/1024 of a code, 0 outside the bank's states |
| bank_mode | what the bank does until the next edge: 0 cleared, 1 driven from bank_offset, 2 kept |
| last_sub | the bank's code of the last cycle, driven while kept |

The columns from residue on are read from the filter's registers through the hierarchy ("Logic", section Timing after word). The reader refuses a record with any other number of fields, so a trace written before the bank (five fields) or before the bank's offset was registered (ten fields) fails, and it refuses a value outside its register's range or an unknown one. akita_logic.status holds `time_ns state locked lock_lost error_code band kp ki trim_g band_step` as integers (kp in 1/1024, ki in 1/65536, trim_g in 1/2048). The first two records of a run from presets belong to the load edge and the skipped edge.

## Presets

The bench finds its own presets at the corner that it is given, in three steps.

1. The preset finder (`benches/dco_presets.py`) runs the DCO with its real loads alone, picks the band whose fine 64 lies nearest 5.0 GHz and interpolates the fractional fine code between neighbouring codes. Its local slope at 5.0 GHz, in Hz per fine code, is the DCO gain of the corner.
2. The whole deck is run with the loop open (Kp = Ki = 0) at the rounded code, with the reference running, and the output frequency is measured over about 45 cycles. The preset is moved by the DCO's local slope to the code that gives 5.0 GHz in the whole deck.
3. The whole deck is run with the reference held after its first edge, which loads the presets and starts the DCO. The third divider edge after that sets the time of the next reference edge, 8 TDC steps of this corner after the divider edge at the TDC pins, so the divider starts early by 8 LSB.

The closed loop then runs for 40 reference cycles from that edge.

## Gains

The gains are those that the trim would set at the corner, from the corner's own DCO gain and TDC step:

    g = |df/dfine| / 5.0 GHz × 4 ns / LSB,   Kp = 0.165 / g,   Ki = 0.0025 / g

where g is in TDC codes per reference cycle per fine code. The TDC step comes from one short run of the TDC alone (benches/tdc_lsb.py, about 3 s of CPU). The divider input rises once through 50 Ω with the reference held low, and the step is the delay from tap 0 to tap 14 over 14 stages. Both taps carry the rising edge, so the rising and falling delays of a stage count equally. Hand runs of this deck at tt, ss and ff, made once while the bench was written, gave 6.75, 9.22 and 5.10 ps, against 6.93, 9.33 and 5.20 ps from the threshold sweep of the tdc bench in the first loop. The bench prints the DCO gain, the TDC step, g, Kp and Ki and their codes.

## Judgement

`benches/measure` reads the run's wrdata table and akita_logic.trace. The run is locked when every TDC code of the last 16 reference cycles is within ±2 and the lane gives exactly 16·N rising edges between the first and last of the last 17 reference edges. The spur is the phase modulation of the output edges at 250 MHz over the same window, and the power is the mean supply power over it. The power is the sum of the two analog supplies, vdd and the DCO's own vdd_dco (the currents of vsupply and vsupply_dco), so it covers the analog blocks alone, because the logic runs in d_cosim, and the bench reads no figure of another bench. The logic's own power is a row of the flow bench.

A run whose settled code lies more than one code from the preset is a bench failure, not lock, and the bench then exits non-zero. The settled code is the mean over the judged cycles of the code that the DCO sees, fine + fine_sub/6.5, printed as settled_fine, because in TRACK and LOCK fine alone sits about one code under the filter's target and the sub-LSB bank carries the rest (Logic, section Sub-LSB bank). The means of fine and fine_sub alone are printed beside it (settled_fine_register and settled_fine_sub) and gate nothing. Before the bank the settled code was the mean of fine, and the figures of the older runs below are of that kind. tests/test_measure_loop.py checks the rule on a record with the bank (fine 63 with the bank at 11 units on average against a preset of 64.7 passes, the same record against 62.3 or 66.7 fails), on a full bank that moves a fine code lying on the preset 2.3 codes away (fails), and on the case of fine toggling between 64 and 65 against presets of 63 and 66 (fails) and 65.5 (passes). Every ngspice run counts only when its transient reached the stop time, because the kit's models can abort a run with exit code 0.

## Trim on transistors

`make trim-tt` runs the same deck at tt from the same presets with gain_override low (`benches/trim_bench.py --corner tt --out build/trim_tt`), so that the product logic trims its gains on the transistors. It builds the header from the locked limits and the netlist from build/netlist, since it runs outside signoff. The run starts at zero phase, because the trim begins its first ramp pair only once |e| ≤ 1, and lasts 260 reference cycles. On the behavioural blocks the logic reports g about 210 cycles after the load. With band_override high the logic skips the measurement of the band step H, so band_step keeps its default. The bench reads trim_g, kp, ki and band_step from the last status record and prints the trimmed g against the g of the fitted models at the preset band (`MODEL_PARAMS=FILE`, a model parameter file of tt), or against its own g from the preset finder and the TDC run when no file is given. It exits non-zero when they differ by more than 10%.

## Closed loop on behavioural blocks

tests/behavioural/loop_behavioural.sp closes the loop on XSPICE models with akita_logic in d_cosim, and tests/test_behavioural_loop.py writes its override inputs, runs it and judges the trace. These blocks are test material and not part of the product.

| Block | Model |
|---|---|
| reference | d_osc at 250 MHz, rising edges at 2 ns + k·4 ns |
| DCO | d_osc driven by the sum fine + 64·band of the dac_bridge outputs, 5.1674 GHz at band 16 and fine 0, 5.001 GHz at fine 64, 4.8474 GHz at fine 127, so 5.0 GHz falls at fine 64.4167 with 2.4 MHz a code above fine 64, gated by dco_en |
| divider | d_fdiv by 20, whose output also feeds the logic's div_clk |
| TDC | 16 buffers of 8 ps on div_clk, a replica of 8 buffers on the reference, 16 sampling flops and an early flop |
| retiming | 17 flops on the falling edge of the reference |

The test writes akita_logic.inc into the run folder, with the d_cosim instance and one adc_bridge that ties each override bit to vdd or 0 (`cosim_instance` and `digital_overrides` of the loop bench), and the deck includes it from there. The overrides are band 16, the integrator preset, Kp = 0.66 and Ki = 0.010 (g = 0.25), P = 5 and S = 0. The DCO's initial phase (271°) places the first divider edge 67.6 ps (8.4 LSB) ahead of its reference edge. With 283°, the phase of the first loop, the product top's deck put it at 71.9 ps, so the phase was moved. Each run lasts 122 reference edges: the load edge, the skipped edge and 120 edges at which the filter runs. Locked means every code of the 16 judged records within ±2, and the divider edge within half a DCO period (100 ps) of its own reference edge at the first and last judged edge, so exactly 15·N DCO cycles lie between them. A copy of the deck, loop_behavioural_inverted.sp, inverts every word bit ahead of the logic, so the filter sees -e.

| Case | Judged records | Codes judged | Divider lead at the judged ends | Result |
|---|---|---|---|---|
| preset 64.4167, 8 LSB start | 25 to 40 | -1 to 0 | -1.4 ps, 1.0 ps | locked, mean fine 64.44 |
| preset 69.4167 (+5 codes) | 105 to 120 | -2 to -1 | -8.6 ps, -8.1 ps | locked |
| preset 59.4167 (-5 codes) | 105 to 120 | 1 to 2 | 16.1 ps, 14.6 ps | locked |
| inverted sign, preset 64.4167 | 25 to 40 | -8 throughout | 360 ps, 600 ps | not locked, cycles slip |
| gain_override low, preset 64.4167, 1400 ns | last 16 of 348 | -1 to 1 | not measured | trimmed g 0.2485 (509/2048), Kp 0.663, Ki 0.0100, logic in lock |

The trim case holds the logic in its trim and gain states for 195 edges and reports g at 838 ns, 209 edges after the load. The DCO's slope gives g = 0.244 above fine 64 and 0.260 below it, and the test requires the trimmed g within 10% of 0.25 and g·Kp and g·Ki within 2% of 0.165 and 0.0025. The test also requires a run without akita_logic.inc to fail. Each run of 120 cycles with a 5 ps largest step took 3.1 to 3.4 s of CPU time (user plus system) on the shared machine, and the trim case 10.1 s. The figures in this section come from one run of each case with akita_logic of commit 991340e.

tests/behavioural/cosim_wiring.sp checks the bridged subcircuit with analog sources. Each port group carries a value that reads otherwise in the reversed bit order: a word of eleven ones with early low (e = +3, reversed +2), P = 4 (reversed 1, a bad ratio), S = 1 (reversed 2), band 3 (reversed 24), integrator 64.25 (reversed 0.004) and Kp = 1.0 (reversed 0.002). The deck reads the reset values at 1.5 ns, the presets after the load, and fine = 64 + 3 after the skipped edge, and the test reads both trace files. tests/test_loop_bench.py checks that the bridged subcircuit, the shim's port list and the loop deck's instance name the same ports in the same order.

## Cost

The loop deck holds 875 FinFETs. The two closed-loop runs at tt took 24.2 and 26.6 µs of CPU per FinFET and time step, 1,127 and 1,240 s for about 44 reference periods, so a reference cycle costs 26 to 28 s. The trim runs went at 29 to 34 s a cycle while the machine was shared.

## Solver

The three whole-deck runs of the bench (open loop, divider edges and closed loop) use ngspice's KLU solver (`SOLVER` in the bench, `.options method=trap klu`), and each of their logs reads "Using KLU as Direct Linear Solver". The preset finder and the TDC run keep Sparse 1.3, the default. ngspice 45 refuses a .noise analysis under KLU, so the option must never reach a noise deck. `python3 benches/loop_bench.py --corner tt --out DIR` and the same with `--corner ss` were run with KLU on top of commit 6dc099a, in parallel, and compared with the loop bench of the sign-off run of commit 991340e, whose decks differ only in the solver option and in the last bits of the integrator preset (the open-loop frequency moved by 1 kHz). Every TDC code, early bit and fine code of the traces at both corners is the same as with Sparse, and the figures below agree. The spur moves by 0.6 dB at tt with the solver alone, as the same deck run with Sparse gives -55.71 dBc again.

| Figure | tt, Sparse | tt, KLU | ss, Sparse | ss, KLU |
|---|---|---|---|---|
| locked, judged TDC codes | yes, 0 to +1 | yes, 0 to +1 | yes, -1 to 0 | yes, -1 to 0 |
| output edges in the judged window | 320 | 320 | 320 | 320 |
| settled mean fine | 87.25 | 87.25 | 82.00 | 82.00 |
| reference spur (dBc) | -55.71 | -55.09 | -109.05 | -110.68 |
| supply power (mW) | 2.28868 | 2.28866 | 1.62797 | 1.62797 |
| closed-loop steps | 53,339 | 53,330 | 48,360 | 48,360 |
| closed-loop CPU (s), µs per FinFET and step | 1,186, 25.4 | 1,300, 27.9 | 960, 22.7 | 1,065, 25.2 |

The KLU runs took more CPU than the sign-off's, but the machine was more loaded (the bench's wall time was 1.25 times its CPU time at tt, against 1.00 in the sign-off run), so the closed-loop deck of each KLU run was run again as two ngspice processes side by side, one with KLU and one with Sparse. At tt they took 1,276 s with KLU and 1,393 s with Sparse (8.4% less), and at ss 1,061 s and 1,084 s (2.1% less), with the same steps and iterations as before. The bench therefore keeps KLU.

## Results

The loop bench of the whole sign-off run that .ci/run made on a clean clone of commit 30fc301 locked at every corner. g is 0.165/Kp.

| Figure | tt | ss | ff | ss_wire2 |
|---|---|---|---|---|
| band, fine preset of the DCO alone | 8, 71.66 | 2, 70.46 | 19, 68.06 | 2, 66.29 |
| TDC step of the bench's own run (ps) | 6.751 | 9.223 | 5.097 | 11.464 |
| g, Kp, Ki | 0.602, 0.2743, 0.004156 | 0.488, 0.3382, 0.005124 | 0.612, 0.2697, 0.004087 | 0.403, 0.4096, 0.006206 |
| corrected fine preset, settled mean fine | 71.76, 71.88 | 70.62, 70.62 | 68.22, 68.19 | 66.42, 66.25 |
| locked | yes | yes | yes | yes |
| reference spur (dBc) | -64.2 | -61.6 | -59.8 | -61.9 |
| supply power of the analog blocks (mW) | 2.29 | 1.63 | 3.49 | 1.64 |
| closed-loop steps, CPU per FinFET and step (µs) | 53,461, 28.2 | 48,434, 24.9 | 60,482, 29.1 | 48,462, 24.3 |
| CPU, wall of the whole bench (s) | 1,626, 1,858 | 1,340, 1,470 | 1,908, 2,375 | 1,323, 1,441 |

`make loop-tt` at commit 40ed6fa, whose power is the analog supply alone, locked at tt from band 8 with the corrected fine preset at 71.76 and the settled mean fine at 71.88. It gave a reference spur of -64.15 dBc and 2.289 mW of supply power, in 53,461 closed-loop steps (954 s of CPU, 20.4 µs per FinFET and step) and 1,176 s of CPU for the whole bench, on the shared machine.

doc/plots/lock_tt.png shows the loop bench's run at tt in the whole CI run of commit 30fc301, made by benches/plot_lock.py from its logic trace and waveforms.

The run below, made before that sign-off run, is `signoff sim signoff/akita.toml loop --corner tt`, made with the DCO of commit 2a1af6d (fine bank of PMOS loads, design/dco.sch with md5sum a096dccde7ea4f091803a7db03aac540) and akita_logic as it stood in the work tree on top of commit b377de6. An earlier run of the same bench on an intermediate DCO schematic (md5sum 34a1c14c97fa50912e3e541313413fe5) also locked (band 8, preset 75.73, settled 75.50, spur -52.6 dBc, 2.29 mW).

| Figure | tt |
|---|---|
| band, fine preset of the DCO alone | 8, 87.13 |
| DCO gain at 5.0 GHz (MHz per fine code) | -4.672 |
| TDC step (ps) | 6.751 |
| g, Kp (code), Ki (code) | 0.5536, 0.2980 (305), 0.004516 (296) |
| open-loop frequency at the rounded preset (GHz) | 5.00128 |
| corrected fine preset | 87.28 |
| start phase, divider early (ps) | 54.0 |
| first TDC code | +6 |
| judged TDC codes | 0 to +1 |
| locked | yes |
| settled mean fine (offset from preset) | 87.25 (-0.02) |
| reference spur (dBc) | -55.7 |
| supply power of the analog blocks (mW) | 2.29 |
| closed-loop steps | 53,339 |
| CPU of the closed-loop run (s) | 1,240 |
| CPU per FinFET and step (µs) | 26.6 |
| CPU of the TDC run (s) | 3.1 |
| CPU of the whole bench (s) | 1,582 |

The first code is +6 rather than +8 because the TDC reads about 2 LSB less than the time difference at its pins (its zero offset). In the judged window fine moves between 87 and 88, and that dither sets the spur, which is an estimate from 16 cycles of edges of a noiseless run and no estimate of random jitter. The power excludes the logic, which runs in d_cosim, and the reference source.

With the first DCO and the first loop logic (gains from tt at every corner), the same bench gave lock at all four corners, with spurs of -80.4, -54.3, -93.2 and -48.3 dBc and powers of 2.34, 1.66, 3.57 and 1.66 mW at tt, ss, ff and ss_wire2.

### Run with the sub-LSB bank

The revised DCO (sub-LSB bank, a supply of its own) with the logic that drives the bank was run at tt on commit fdc31c6, outside CI, with other runs on the machine (`python3 benches/loop_bench.py --corner tt --out DIR`). It locked. The settled code is fine + fine_sub/6.5, and the power is that of vdd and vdd_dco together.

| Figure | tt, commit fdc31c6 | tt, CI run of 30fc301 (before the bank) |
|---|---|---|
| band, fine preset of the DCO alone | 8, 57.00 | 8, 71.66 |
| DCO gain at 5.0 GHz (MHz per fine code) | -4.429 | |
| TDC step (ps) | 6.751 | 6.751 |
| g, Kp (code), Ki (code) | 0.5248, 0.31438 (322), 0.004763 (312) | 0.602, 0.2743, 0.004156 |
| open-loop frequency at the rounded preset (GHz) | 4.999977 | |
| corrected fine preset | 56.99 | 71.76 |
| start phase, divider early (ps) | 54.01 | |
| first TDC code | +6 | |
| judged TDC codes | -1 to 0 | |
| locked | yes | yes |
| settled code (offset from preset) | 57.000 (+0.005) | 71.88, fine alone |
| fine, fine_sub in the judged cycles | 56 throughout, 4 to 8 (mean 6.5) | |
| reference spur (dBc) | -74.7 | -64.2 |
| power of vdd, vdd_dco, sum (mW) | 0.711, 1.637, 2.347 | 2.29, one supply |
| FinFETs, closed-loop steps | 905, 53,368 | 875, 53,461 |
| closed-loop CPU (s), µs per FinFET and step | 1,157, 23.9 | |
| CPU, wall of the whole bench (s) | 1,446, 1,822 | 1,626, 1,858 |

As the logic intends, fine sits one code under the settled code and the bank holds the rest, and the bank's code moves every cycle (4 to 8 units). The spur is an estimate from 16 cycles of a noiseless run, as above. The power is 0.06 mW (2.6%) above the run of 30fc301. The split between the supplies was read from the run's loop.txt with the measurement's own supply_power_mw over the judged window.

### Trim on transistors

Three trim runs were made at tt. The first two did not reach their stop time. The third ran all of its 260 cycles, and its figures below were read from its akita_logic.status with the bench's own reader (trim_result), since the bench itself stopped on its check of the transient's end time (Trim run refused for its end time, in the failure notes).

| Run | DCO schematic (md5sum), logic | Preset | Trim | Result |
|---|---|---|---|---|
| build/trim_tt, `make trim-tt` with 200 cycles | 34a1c14c97fa50912e3e541313413fe5, work tree on top of bf25c56 | band 8, fine 75.73, 3.750 MHz a code | 133 edges in the trim and gain states, g reported at 598 ns, 146 cycles after the loop closed | trim_g 0.3979 (815/2048), Kp 0.4141 (424), Ki 0.006271 (411), band_step 72 (not measured) |
| build/trim_tt_final, `--cycles 170` | a096dccde7ea4f091803a7db03aac540 (commit 2a1af6d), commit 71f1e3b | band 8, fine 87.28, 4.672 MHz a code | still ramping at 386 ns | stopped by hand |
| build/trim_tt of a clone of bccbb97, `make trim-tt MODEL_PARAMS=tests/cases/model_fit_tt.txt`, 260 cycles | DCO and logic of bccbb97, with the preset finder's 300 s limit removed in the clone | band 8, fine 71.66, 5.077 MHz a code, bench g 0.6016 | 155 edges in the trim state and 17 in the gain state, g reported at 753.9 ns, then 89 cycles of tracking with e at 0 or +1 | trim_g 0.5239 (1073/2048), Kp 0.3145 (322), Ki 0.004761 (312), band_step 72 (not measured); the bench then stopped on its end-time check |

The first run's trimmed g is 10.4% below the bench's own g of 0.4444 (3.750 MHz a code over 5.0 GHz, 6.751 ps TDC step), beyond the 10% that the trim must hold, so `make trim-tt` would have failed on it. Its g·Kp and g·Ki are 0.1648 and 0.00250, as the logic intends. A model parameter file fitted at tt by the model bench in the same session (its DCO schematic not recorded) gives 0.4277 at band 8, from which the trimmed g is 7.0% below, and the same file's mean threshold spacing (6.955 ps) with the preset finder's slope gives 0.4314 (7.8% below). Why the trim reads g 7 to 10% low on transistors was not examined. The ramps moved fine between 74 and 82, across the carry from 79 to 80, and e up to +7. The logic's locked bit stayed low for the 62 cycles of tracking after the trim, while e stayed at -1 and 0, and the logic's later commits change the slip baseline that lock detection uses. The ngspice process of this run was ended by a signal from outside the bench at 801 ns of 817 ns, after the trim had finished, so the bench itself printed no trim figures.

The second run used the committed DCO and logic. Its trim, whose ramps cancel the drift, takes about 210 reference cycles on the behavioural blocks (g reported at 838 ns), so 170 cycles could not finish it, and the run was stopped after 94 cycles with the logic still in its trim state. `make trim-tt` now runs 260 cycles, about 2 hours of CPU, and was not run again. For this DCO the tt fit of the model bench (tests/cases/model_fit_tt.txt) gives g = 0.4712 at band 8, against the bench's 0.5536 from the local slope at fine 87 (4.672 MHz a code) and the 6.751 ps step. The fit's period is linear in the fine code, so its slope is the mean over the whole bank, 0.164 ps a code against 0.187 ps a code near fine 87, and its mean threshold spacing is 6.955 ps. The trim on transistors with this DCO will therefore be compared with a model g about 15% below the bench's.

The third run used the DCO and logic of bccbb97 (DCO schematic 11ed4d794c87de0c79a97705c6e9e654) and took 5,489 s of user and 19 s of system CPU, 5,734 s of wall time, on a machine shared with other runs. The trimmed g of 0.5239 is 11.3% above the g of 0.4706 that the tt fit committed with bccbb97 gives at band 8, 5.8% below the 0.5561 of the tt fit made on the present DCO with the TDC fit from settled sweep cycles (tests/cases/model_fit_tt.txt of ab264b1), and 12.9% below the bench's own g of 0.6016 (5.077 MHz a code over 5.0 GHz with the 6.751 ps line step). Against the fit of the present DCO the trim holds g within the 10% that it must. Its g·Kp and g·Ki are 0.1648 and 0.00249, as the logic intends. Against the committed fit of bccbb97, which `make trim-tt` was given, the bench would have failed the run, since that fit's linear fine law gives the mean slope of the whole bank rather than the slope near fine 72.

In the 89 cycles of tracking after the trim e stayed at 0 or +1, and the logic's locked bit never rose, as in the first run.

## Spurs on transistors at tt

The loop bench judges 16 cycles, too few for a spur at any offset, so two longer runs of the same bench were made at tt outside CI, one on the DCO and logic before the DCO revision and one after it, and compared with the model's spur testbench at the same settled fraction and gains. Both runs are noiseless, as is the model, so every figure below is a deterministic limit cycle.

### Measurement

`benches/loop_spur.py FOLDER` reads the folder of one loop bench run. It requires that the closed-loop transient reached the stop time of loop.sp, and that the trace ends at the last reference edge of loop.txt. The time error of each reference cycle is the rising edge of v(div_clk) nearest the rising edge of v(ref_clk), less that reference edge, both at vdd/2, as the spur testbench of the model records it. The code that measures the pair at reference edge k is retimed on its falling edge and consumed at edge k + 1, so the record is the last 256 reference edges whose next edge has a trace record, and each is judged by the code of that next record. The script fails when any of the 256 codes lies beyond ±2, when a divider edge lies more than 1 ns from its reference edge, or on a short, missing or unreadable input. It reads the trace of five fields written before the bank's columns as well as the present one.

The largest spur and the rms time error come from benches/measure/spur.py, as in the model bench (flat-top window, 20·log10(β/2) dBc), after the script has taken the fitted line out of the 256 cycles. The model bench's long record takes out the mean alone and bounds the drift, but at 256 cycles the band's first bin lies inside the window's main lobe, where 1 ps of drift over the record reads -52 dBc. With 256 cycles the bins are 0.98 MHz apart, so the spur band runs from the first bin, 0.98 MHz, to 125 MHz, and the time error band (100 kHz to 100 MHz through a Hann window) also starts at 0.98 MHz. A tone below about 1 MHz is not resolved, and the slow limit cycle of the model before the half-code error (0.12 to 0.37 MHz, "Model bench", Spurs at any offset) is mostly removed with the linear drift or read in the lowest bins. The settled fraction is the mean of the integrator column (the filter's target in fine codes) over the 256 judging records, less its whole part. The gains are the last status record's kp and ki codes.

With `--model-fit FILE --model-out DIR` the script also runs the model's spur testbench (benches/model/spurs.py, compiled from the model sources of the tree that holds the script) at the run's gain codes. The testbench sets a fraction of the load step, and its settled fraction differs from that wherever the fine step in use is not one code, so the script corrects the load fraction by the difference, up to three times, until the settled fraction lies within 0.005 of the run's. It then records 256 and 16,384 cycles after 512 cycles of settling, and measures the 256-cycle record and the first 256 settled cycles of the long record with the same function as the transistor record. The two are equal, since the model is deterministic. The long record is also read as the model bench reads it (mean alone, 16,384 cycles). The model rows below were made before commit a5e0f32, when the long record was 2,048 cycles and the testbench's 256-cycle figure was its own. tests/test_loop_spur.py checks the script on synthetic runs.

### Runs

| Run | Commit | Command | Cycles | Band, corrected preset | g, Kp (code), Ki (code) | Closed-loop steps, CPU (s) |
|---|---|---|---|---|---|---|
| before | 4976f7a (DCO and logic before the revision) | `python3 benches/loop_bench.py --corner tt --out /work/runs/spur_before --cycles 290` | 290 | 8, 71.758 | 0.6016, 0.27427 (281), 0.004156 (272) | 355,486, 7,162 |
| after | 0ed682a (sub-LSB bank, half-code error in lock) | `python3 benches/loop_bench.py --corner tt --out /work/runs/spur_after --cycles 280` | 280 | 8, 57.00 | 0.5248, 0.31438 (322), 0.004763 (312) | to be filled |

The before run locked, with the bench's own figures of -55.3 dBc reference spur and 2.289 mW, and the whole bench took 7,444 s of CPU and 8,748 s of wall time on the shared machine.

The model of before is the model of commit 4976f7a on its own tt fit. It was run from a scratch copy outside the project: `git worktree add /tmp/h_record_4976f7a 4976f7a`, then benches/model/spur_tb.sv, benches/model/spurs.py, benches/measure/spur.py and benches/loop_spur.py copied in from commit 2fa593d, the fine_sub declaration and port connection deleted from the copied spur_tb.sv (the old model top has no bank), and the three log patterns of benches/model/analysis.py widened from `model_tb:` to `(?:model|spur)_tb:`. In that copy:

    python3 benches/loop_spur.py /work/runs/spur_before --label before --model-fit tests/cases/model_fit_tt.txt --model-out /tmp/h_record_runs/before_model

The model of after is the present spur testbench on tests/cases/model_fit_tt.txt. When the after run has ended, run in this tree:

    python3 benches/loop_spur.py /work/runs/spur_after --label after --model-fit tests/cases/model_fit_tt.txt --model-out /tmp/loop_spur_after

and paste the printed `row:` line into the first table below and the `model row:` lines into the second.

### Figures

Transistors at tt, last 256 reference cycles:

| Run | Reference edges | Kp, Ki codes | Mean target (fraction) | Judged codes | Largest spur (dBc) | at (MHz) | Time error (ps rms) |
|---|---|---|---|---|---|---|---|
| before (4976f7a) | 292 | 281, 272 | 71.8385 (0.838) | -1 to +0 | -28.7 | 2.93 | 2.135 |
| after (0ed682a) | 282 | 322, 312 | 57.0059 (0.006) | -2 to +0 | -24.7 | 0.98 | 2.537 |

Model at tt, same gains and settled fraction:

| Run | Record | Kp, Ki codes | Load fraction, settled fraction | Largest spur (dBc) | at (MHz) | Time error (ps rms) |
|---|---|---|---|---|---|---|
| before (4976f7a) | first 256 of the long record | 281, 272 | 0.8385, 0.8389 | -35.4 | 41.02 | 0.928 |
| before (4976f7a) | testbench, 256 cycles | 281, 272 | 0.8385, 0.8374 | -35.4 | 41.02 | 0.928 |
| before (4976f7a) | testbench, 2048 cycles | 281, 272 | 0.8385, 0.8389 | -34.4 | 0.37 | 1.333 |
| after (0ed682a) | first 256 of the long record | 322, 312 | 0.0821, 0.0073 | -47.6 | 28.32 | 0.390 |
| after (0ed682a) | testbench, 2048 cycles | 322, 312 | 0.0821, 0.0073 | -54.3 | 39.43 | 0.419 |

The model of before settles at band 8 and fine code 72 (the target at 72.84), one code above the transistor run's 71.84, because its fit puts 5.0 GHz at another code. The fraction is the same, but the bits that switch between the two codes are not.

### Before the revision

On transistors the largest spur is 6.7 dB above the model's in the same 256-cycle measurement, and the time error is 2.3 times the model's (10.5 ps peak to peak against 4.4 ps). The two records share the fast part of the limit cycle. On transistors fine sits at 72 and drops to 71 for one cycle every 5 to 7 cycles, and the time error ramps by about 1 ps a cycle and steps back at each drop, which gives a tone near 42 MHz (-32.9 dBc at 42.97 MHz on transistors and -35.4 dBc at 41.02 MHz in the model, read from the same spectrum). The transistor record adds a slow wander that the model lacks. Its TDC codes stay at 0 for runs of 6 to over 100 cycles with groups of four or five codes of -1 between them, and its spectrum lies at -29 to -34 dBc from 0.98 to 6.8 MHz, where the model's lies at -50 to -70 dBc. The largest transistor bin (2.93 MHz, the third bin) is therefore the window's reading of that wander rather than a resolved tone, and 256 cycles cannot say at what rate it repeats. Both are far above the -40 dBc of spur_any, as the model bench found for the logic before the bank. The lowest bins of the two spectra were read by hand with spur_spectrum of benches/measure/spur.py from the same records, and are not printed by the script.

After the revision the transistor loop reads -24.7 dBc at the first bin (0.98 MHz) and 2.537 ps rms with codes -2 to 0, against -47.6 dBc and 0.390 ps in the model at the same fraction and gains, so on transistors the revision did not remove the low-offset wander: the model and the transistors now differ by 23 dB there, and the cause is not traced (the figures come from `python3 benches/loop_spur.py /work/runs/spur_after --label after --model-fit tests/cases/model_fit_tt.txt --model-out /tmp/loop_spur_after`, the transistor run of 0ed682a).

### After the TDC flop's redesign

Two further runs of the same bench were made outside CI, one thread each, on a merge of the redesigned TDC flop of commit de79192 (its slave buffer taken from mb, the present flop of commit 151cd41 takes it from kb with the same split), the filter that moves fine on the integrator alone (commit d37d10c) and the DCO's own return (commit 97dbf60). Each ran 280 cycles:

    python3 benches/loop_bench.py --corner ss_wire2 --out /work/runs/rec_ss_wire2 --cycles 280
    python3 benches/loop_bench.py --corner tt --out /work/runs/rec_tt --cycles 280

The models of the comparison are fits of the present tree at the same corner with both thresholds of every flop (`python3 benches/model_bench.py --corner ss_wire2 --out DIR --fit-only` and the whole bench at tt, on commit 9886e7e), given to `benches/loop_spur.py` with `--model-fit`, and with `--cycles 160` for the shorter records.

| Run | Judged cycles | Kp, Ki codes | Mean target (fraction) | Judged codes | Largest spur (dBc) | at (MHz) | Time error (ps rms) | Model at the same gains and fraction: spur (dBc), time error (ps rms) |
|---|---|---|---|---|---|---|---|---|
| ss_wire2, last 256 of 282 edges | 256 | 448, 434 | 49.0674 (0.067) | -2 to +0 | -22.1 | 0.98 | 2.380 | -43.2, 0.563 |
| ss_wire2, last 160 of 282 edges | 160 | 448, 434 | 49.0342 (0.034) | -1 to +0 | -43.8 | 31.25 | 0.502 | -42.8, 0.561 |
| tt, last 256 of 282 edges | 256 | 322, 312 | 57.0044 (0.004) | -2 to +0 | -26.2 | 0.98 | 1.419 | -45.5, 0.438 |
| tt, last 160 of 282 edges | 160 | 322, 312 | 56.9750 (0.975) | -1 to +0 | -43.5 | 17.19 | 0.484 | -48.8, 0.389 |

The ss_wire2 run locked (reference spur -79.1 dBc, 1.767 mW) in 310,624 closed-loop steps and 7,438 s of CPU. Its first 96 judged cycles are not yet the loop in lock. After the preset the code stays at -1, with a few cycles of -2, for about 115 cycles, while the integrator walks the phase back across the threshold between codes -1 and 0 under the half-code error, and only then does the code toggle between 0 and -1. That approach fills the first bin of the 256-cycle record (0.98 MHz) and doubles its rms. Over the last 160 cycles, which are all toggling, the transistor loop and the model agree within 1.0 dB on the largest spur and within 11% on the time error. The record with the earlier flop at ss_wire2 (commit 45c505c) gave -21.3 dBc and 4.06 ps rms over its last 256 cycles; its codes were not read again here, so how much of it was the same approach is not known. The tt run locked (reference spur -78.8 dBc, 2.348 mW) in 343,124 closed-loop steps and 8,741 s of CPU, and shows the same approach, about 115 cycles at code -1 before the toggling starts. Over its last 160 cycles the transistor loop reads 5.3 dB above the model's largest spur and 24% above its time error, so the spur misses the 3 dB aimed at. The model's settled fraction there came to 0.895 against the run's 0.975, because the script's three corrections of the load fraction did not reach it, so the two are not at the same fraction and the difference was not traced further. A record of 256 settled cycles at each corner needs about 380 cycles, and was not run.
