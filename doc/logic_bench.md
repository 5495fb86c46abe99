# Logic bench

The logic bench closes the loop of the product logic (akita_top, the register block and akita_logic) around the real-number block models of the model top, in Icarus Verilog, and judges each case itself. The bench presets the loop through the register block, as bring-up does. It writes RATIO, BAND, INTEGRATOR, GAINS and CTRL over the APB bus, with its own bus clock, while rst_n is low, and then releases rst_n. benches/logic_bench.py builds two images, runs them and prints the figures:

| Image | Top | Sources |
|---|---|---|
| logic_bench.vvp | logic_bench (benches/logic/logic_bench.sv) | model/*.sv, rtl/*.sv |
| reset_test.vvp | reset_test (benches/logic/reset_test.sv) | rtl/*.sv |

The model top reads its parameters from the file named by +model_params, and the bench reads its case list from +cases. Each parameter file gets one vvp process that runs all of its cases in turn, with a reset between cases. The processes run two at a time. Every case ends within its own cycle limits, so neither a build nor a run has a time limit of its own, and signoff's minutes bound the bench. The bench is run with `make logic-bench`, and signoff runs it as the bench logic once, with no corner, since the fits of ss, tt, ff and ss_wire2 are inputs of the bench.

Before it writes a parameter file, the bench widens the fit's range of frequencies, where needed, so that it holds the fit's own table ends (band 0 at fine 0 and band 31 at fine 127) with 20 ppm to spare. The rounding of the file can otherwise put those measured points just outside the range, and the band search now runs them.

| Parameter file | Made from | Cases |
|---|---|---|
| ss, tt, ff, ss_wire2 | tests/cases/model_fit_ss.txt, _tt.txt, _ff.txt, _ss_wire2.txt, as committed | lock sweep, offsets, slips, loss of lock, resets, drift, on tt the sub-LSB bank, and on ss_wire2 the swing of codes -2 and +1 |
| g0p1080 to g0p6710 (15 files) | the tt fit with the fine slope of every band scaled | trim |
| unreachable_slow | the tt fit with every period scaled so that the fastest band runs 10% below 6.0 GHz | error at N = 24 |
| unreachable_fast | the tt fit with every period scaled so that the slowest band runs 10% above 4.0 GHz | error at N = 16 |
| edge_slow | the ss_wire2 fit with every period scaled so that band 0 at fine 64 gives 126.75 divider edges in 128 reference cycles at N = 24, one count short, while fine 0 gives about 139 | lock at N = 24 |
| edge_slow_short | the ss_wire2 fit scaled so that band 0 at fine 0 gives 126.75 edges at N = 24 | error at N = 24 |
| edge_fast | the ff fit scaled so that band 31 at fine 64 gives 129.25 edges at N = 16, one count over, while fine 127 reaches N = 16 | lock at N = 16 |
| edge_fast_short | the ff fit scaled so that band 31 at fine 127 gives 129.25 edges at N = 16 | error at N = 16 |
| refused_ratio | tests/cases/model_fit_tt.txt, as committed | ratios out of range |

The swing case checks the filter's choice of fine in lock ("Logic", section Recentring on the integrator). A code of -2 or +1 swings the filter's target by 1.5·Kp·6.5 units of the sub-LSB bank, about 4 units at the ss_wire2 fit, the largest Kp of the four fits, while the integrator moves by only 1.5·Ki a cycle and the two codes cancel in it. Any fine move while the integrator stays in the window therefore comes from the proportional term. The gains are those of the bench's own trim at the committed ss_wire2 fit (Kp 427 and Ki 414 in the run below, against 417 and 405 from the model bench's own fit in the CI run of commit df851e3 and 404 and 391 from the fit's true g), so the case runs at the larger swing. The word is forced at the retiming model's output on each falling edge of ref_clk, as the retiming flops deliver it, so the codes do not depend on the DCO or TDC models. With both presets the loop runs on the bare code, and the filter takes e' = e + 1/2 in TRACK and LOCK. The integrator offset is read before each edge from the integrator and fine ports, as the filter's own choice reads them.

## Reference

The bench drives ref_in itself. By default it is a 250 MHz clock. A case can delay one edge (a phase step), insert one extra rising edge halfway between two edges (the reference gains a cycle) or leave one out (it loses a cycle). In follow mode each rising edge is placed so that the TDC sees a chosen dt = t(ref_clk) - t(div_clk). The edge is placed from the last divider edge, the ratio and the DCO period of the band and fine code just set, which the bench takes from the model's own period function, less the measured delay of refbuf. dt holds within 0.2 ps of its target (the offsets of the run below), so no switch in the product is needed.

## Cases

Every case ends in one result line, and every case counts once in logic.cases. A case fails when any of its checks fails, and the reset test gives two more cases, the unknown outputs and the HOLD pulse. A model error (a code, ratio or frequency that the block can't take, or with the TDC range check on, a dt outside the line) fails the case in which it occurs.

| Case | Count | Stimulus | Passes when |
|---|---|---|---|
| lock | 304 | reset, N from 16 to 24, the reference delayed by k/8 of a period (k = 0 to 7) four cycles after dco_en rises, on the ss, tt, ff and ss_wire2 fits, and N = 24 on edge_slow and N = 16 on edge_fast at the same 8 delays | locked within 5 µs of reset, the band at lock is the nearest band to N × 250 MHz at fine 64 (see below), fine at lock within 64 ± 52, then for 32 cycles locked stays high with \|e\| ≤ 2, no error, no lock_lost, no model error with the TDC range checked, and clk_out gives 32·N cycles within one |
| trim | 60 | band and integrator preset (BAND, INTEGRATOR, and BAND_OVR and INT_OVR of CTRL), gains trimmed, for g forced to 0.12, 0.25, 0.5, 0.27 and 0.61 and each ±10%, with the integrator preset at 0, 0.25, 0.5 and 0.75 of a code above the nearest whole code of the target | locked within 6 µs and held as above, trim_g within ±8% of the true g, and with the trimmed Kp and Ki and the true g a closed-loop bandwidth of 8 to 12 MHz and at most 1.5 dB of peaking |
| bank | 3 | on the tt fit at N = 20, band and integrator preset as in the trim cases, gains trimmed, with the reference set so that the filter settles 0.02, 0.5 and 0.98 of a code above a whole code: fine at round(code - 15/13) and the rest on the sub-LSB bank at its nominal weights, counted with the fit's own weight of that fine code | locked within 6 µs, then for 512 cycles locked high with \|e\| ≤ 2 and no model error, the bank's stored error never above 0.75 unit (the quantizer's own, so the bank never clipped and the limit never acted), and the mean of fine + fine_sub/6.5 within 0.02 code of the mean of the filter's I + Kp·e', with e' the error of the filter in lock ("Logic", Error in TRACK, LOCK and HOP) |
| swing | 1 | on the ss_wire2 fit at N = 20, a lock from reset for the gains of the bench's own trim, then a restart with the band of that lock, those gains and the integrator 64/65536 of a code above the low edge of the filter's window on a whole code (BAND, INTEGRATOR, GAINS and CTRL = 0b1110), with the retimed word forced to codes -2 and +1 in turn and every ninth code a second +1, so the integrator creeps up by 1.5·Ki each nine cycles, for up to 3000 cycles until it leaves the window's high edge | no fine move at any edge whose integrator lies 2.5 to 12.5 units above fine, the integrator seen within 0.1 unit of both edges of that window, both codes consumed, no model error |
| hold | 28 | after lock at N = 20, follow mode at the middle of the code-0 bin, then the divider edge held at dt = k mean LSB from the reference edge for k from -3 to +3 in turn, 200 cycles each after 4 cycles of settling | dt within 0.5 ps of its target and e within the codes of the fit's thresholds 0.5 ps either side on every cycle, locked high and state LOCK throughout, lock_lost low, no model error with the TDC range checked |
| slip | 8 | in follow mode at code 0, one extra reference edge (gained) or one missing edge (lost) | lock_lost rises within 16 cycles, locked falls, fewer than 4 saturated codes, so the slip detector declared it |
| loss | 4 | after lock at N = 20, the reference delayed by half a period | lock_lost and not locked within 16 cycles, locked again within 5 µs of the step, lock_lost still set then, cleared three reference edges after a write of 1 to STATUS.LOCK_LOST, then held 32 cycles as above |
| relock | 8 | reset asserted 1 µs after release (in the band search) or 32 cycles after lock, N = 20 | state IDLE, dco_en, locked, lock_lost and error_code low, band 16 and fine 64 while reset is asserted, then a lock as in the lock case |
| drift | 4 | after lock (N = 24 at ss and ss_wire2, 20 at tt, 16 at ff), supply and temperature ramped in straight lines to the end of their ranges nearer the fit's own point and on to the other end (0.665 to 0.735 V, -40 to 125 °C) | locked high and lock_lost low throughout with the TDC range checked, every hop one band, at least one hop in every leg where an ideal loop hops, and the peak e in the 32 cycles after each hop within ±7 (the ramp stops at the first cycle out of lock) |
| error | 4 | the two unreachable fits and the two short edge fits | state ERROR with error code 2 (too slow) or 3 (too fast) within 6 µs and for 64 cycles after, locked never high |
| refused | 3 | in reset, a RATIO write of N = 18, then one of P, S = 6, 1 (N = 25), 3, 3 (N = 15) or 7, 0 (N = 28) | the second write gets pslverr, RATIO reads back N = 18 (P = 4, S = 2), the divider runs at N = 18, and the loop locks within 5 µs and holds 32 cycles as in the lock case |
| reset test | 1 | akita_top alone, every register unknown, both resets asserted with every clock stopped, then 8 clocks in reset while the presets are written over the bus, 40 clocks after release with a known word, and a read of every register | no output bit, prdata, pready and pslverr included, is X or Z at any check |
| HOLD pulse | 1 | after the reset test, RATIO written to N = 18 and CTRL.HOLD set, 4 reference cycles, a pulse of rst_n between two edges and 8 cycles, rst_n low over 2 edges and 8 cycles after, then a read of CTRL, and HOLD cleared | at every one of the 22 watched edges dco_en is low, p and s hold their reset values 5 and 0 and state is IDLE; CTRL reads back with HOLD set; within 3 edges of the clear dco_en is high with p = 4 and s = 2 |

HOLD is a bus register that only bus_rst_n clears, so a pulse of rst_n leaves it set, and the HOLD pulse case checks that the loop stays in reset on every reference edge of the pulses and after them, not that HOLD survives a bus reset. N = 18 differs from the reset values of p and s, so a single cycle out of reset shows on the divider's ratio inputs as well as on dco_en.

The nearest band is the band whose frequency at fine 64, from the fit's tables, is nearest the target. The final comparison of the band search counts two bands over 128 cycles, and each count is within one of its true value, so a band whose distance from the target exceeds the nearest band's by less than 2/128 of the target is accepted too. The case line prints both bands.

g is the fine slope over the period, times the reference period, over the mean TDC LSB of the thresholds: g = N·(T127 - T0)/127/LSB. A forced g scales the fine slope of every band about the target's fine code in the band that holds it nearest fine 64, so the preset band and code stay those of the target, and the fit's range is widened with its margins. The reference period of each trim case is N times the period at the preset code, so the preset is the exact fractional code of the target. The bandwidth and peaking come from the closed-loop response H = L/(1 + L) with L = g·(Kp + Ki/(1 - 1/z))/(z(z - 1)), evaluated at 600 offsets from 0.1 to 120 MHz and read by the model bench's bandwidth and peaking function. This loop gives 10.0 MHz and 0.62 dB for g·Kp = 0.165 and g·Ki = 0.0025, and 20.8 MHz for the first loop's gains, as the model bench measures.

A frequency ramp leaves a steady phase error of rate/Ki codes in the type-2 loop, where the rate is in fine codes a cycle. The drift ramp runs at a rate that leaves 4 codes between hops, and at 1/16 of it (0.25 codes) while the integrator is within 2 codes of the hop it is moving towards, so that every hop starts from a settled loop and its peak e is the hop's own. The slow part lasts over 1500 cycles a hop, many times the loop's settling time. Real drift is far slower still.

## Figures

The figures below come from `signoff sim signoff/akita.toml logic` on commit b1878fd, with fine chosen on the filter's integrator alone ("Logic", section Recentring on the integrator), on the committed fits tests/cases/model_fit_ss.txt, _tt.txt, _ff.txt and _ss_wire2.txt. Every case passed, and the bench lists no miss.

| Figure | Value |
|---|---|
| failures, cases, unknown_outputs | 0, 429, 0 |
| lock time from reset | 3.537 to 4.435 µs, the worst the edge_fast fit at N = 16 with start phase 2 |
| trim, g read against the true g | -4.16% to +2.38% |
| trim, bandwidth and peaking from the trimmed gains and the true g | 9.67 to 10.58 MHz, at most 0.64 dB |
| drift, hops and the worst peak e after a hop (ss, tt, ff, ss_wire2) | 2 hops and +4, 6 hops and -4, 9 hops and -2, 2 hops and +4 |
| sub-LSB bank at the three fractions: settled fraction of the filter, bank codes, fine moves | 0.016 with codes 4 to 9, 0.501 with 7 to 12, 0.987 with 4 to 9, fine never moved |
| sub-LSB bank, largest stored error and worst mean code against the filter | 0.749 unit, -0.00033 code |
| swing at the ss_wire2 fit: gains of the bench's trim, cycles, codes -2 and +1 consumed | Kp 421, Ki 408, 1,477 cycles, 656 and 820 |
| swing: fine moves with the integrator inside the window, all fine moves, integrator seen | 0, 1 (the integrator leaving the window at its high edge), 2.506 to 12.461 units above fine |
| CPU time of the whole bench | 192 s (125 s of wall time, 2 jobs) |

The bank cases now settle within 0.016 code of the fraction they aim at, since the case sets the reference from the weight of the fine code round(code - 15/13) that the filter now keeps. The drift's peak e after a hop is larger than in the run of commit bae81dc below (+3, ±2 and +2 at ss, tt and ss_wire2). The drift cases run alone, each in a process of its own, on commit f25c7ea and on commit 92bed08 with this bench gave +3 and +4 at ss, -3 and -3 at tt and +3 and +3 at ss_wire2 (new, then old), so the difference comes from the state that the earlier cases of the same process leave, not from the filter. The limit is ±7.

The swing case was also run alone on a copy of commit 92bed08, the filter that judged the window on its target with the proportional term, with this bench. There it failed, with 435 fine moves in 515 cycles with the integrator inside the window (Kp 427 and Ki 414 from its trim, 456 moves in all). tests/faults/logic_fine_on_target.patch brings back that decision alone into a copy of the present filter, where the case fails with 4 such moves, since a move now puts the integrator near the middle of the bank. tests/test_logic_bench_script.py runs the case on the present filter and on the patched copy.

The figures of the earlier run, `python3 benches/logic_bench.py --work RUN --jobs 2` on commit bae81dc with the half-code error in lock, follow, on the fits made by `make fits` on commit a0680c8 with the nominal sub-LSB weights added by hand.

| Figure | Value |
|---|---|
| failures, cases, unknown_outputs | 0, 428, 0 |
| worst lock time | 4.49 µs, the edge_fast fit at N = 16 with start phase 3 |
| trim, g read against the true g | -5.59% to +2.98% |
| trim, bandwidth and peaking from the trimmed gains and the true g | 9.61 to 10.84 MHz, at most 0.64 dB |
| drift, hops and the worst peak e after a hop (ss, tt, ff, ss_wire2) | 2 hops and +3, 6 hops and ±2, 8 hops and -3, 2 hops and +2 |
| sub-LSB bank at the three fractions: settled fraction of the filter, bank codes, fine moves | 0.024 with codes 4 to 10, 0.605 with 8 to 13, 0.982 with 4 to 9, fine never moved |
| sub-LSB bank, largest stored error and worst mean code against the filter | 0.7500 unit, -0.00073 code |
| CPU time of the whole bench | 184 s (97 s of wall time, 2 jobs, with other runs on the machine) |

In that run the filter settled at 0.605 of a code in the middle case, not 0.5, because fine stayed one code below the one the case assumed, where it had been set on entering TRACK, and the bank then also carries the difference between the fit's weight of that code and a whole code (the lowest fine bit weighs 0.907 in the tt fit). The three bank cases add about 3 s of CPU time to the tt run (52.0 s without them, 52.5 s with them, in two runs of the same logic). The worst lock time and the trim figures are the same as in the run of commit 51bbe2b, before the bank. The drift's peak e after a hop fell from +4, -4, -3 and +6 to +3, +2, -1 and +3 with the bank, and is +3, ±2, -3 and +2 with the half-code error in lock. The same run on commit 6c5f8fd, before that error, gave 0.023 and -0.00087 code in the bank cases and 0.7495 unit, and 217 s of CPU. The lock times of each fit, the loss and the resets were not compared line by line with that run, and are left out of this table.

The worst lock time leaves 0.51 µs of margin to the 5 µs of the lock_time row, less than the 1 µs that the plan's budget of 4.0 µs leaves. The edge cases spend 132 cycles more in the search, counting the end band at the end of its fine range.

On the same fits, the logic of commit 746d9c1 and of commit 5dde223 read g 8.67% low in the trim case at g forced to 0.108 with the integrator preset 0.75 code above the target (limit 8%), where all six later pairs ran at the largest step of 8 codes. The trim now raises a low first reading so that the three speeds keep their ratio (failure note on the trim pairs at one speed at low g), and the case reads -4.15%. Against the run of commit 5dde223, only trim cases printed different lines: the 12 at g of 0.108 to 0.132, and 3 at g of 0.225 and 0.243 whose first pair read below 402.

## Fault

tests/faults/logic_count_rising_edge.patch moves the synchroniser of the divider edge count to the rising edge of ref_clk, where the divider edge arrives in lock (finding T1 of the calibration plan's review). signoff's faults check of the same run applied it to a copy and the logic bench then failed. In an earlier run of the bench on a patched copy of the work tree, with the logic of commit 71f1e3b, 175 of the 321 cases failed. The patch was not run against the present logic with the bench alone; `git apply --check` shows that it still applies.

## Tests

tests/test_logic_bench_records.py, test_logic_bench_fits.py, test_logic_bench_transfer.py and test_logic_bench_script.py test the measurement and the cases added for the band ends, HOLD and the swing: the swing line (known answer, a fine move inside the window, a sweep that misses either edge of the window or either code, garbled and missing fields, each failing even when the simulation passed), the swing case on the present filter and on the copy patched with tests/faults/logic_fine_on_target.patch, the HOLD pulse line (known answer, an escaped edge, HOLD lost, no release, a short watch, garbled and missing lines), the register block of the earlier synchroniser failing the HOLD pulse case, the band search that judges band 0 at fine 64 failing the first edge_slow case, a first band-step reading of 64 codes failing at least 4 of the 8 ff cases at N = 23, the edge variants' counts, the fit range widened to its table ends, the step constant against a hand calculation, a bench with no time limit of its own, and as before known result lines, missing, repeated, garbled and out-of-order lines and a run without its end line, the nearest-band and g judgements against a neighbour band and a g off by 8% or a factor of 2, the transfer against the 10 MHz and 21 MHz answers and an unstable loop, the forced-g and unreachable variants, the refused ratios, the drift rate, a reset test of a logic whose fine register resets to unknown (7 unknown bits), and reset tests of register blocks whose ID read or pready is unknown (32 and 1 unknown bits). `make logic-bench-test` runs them.
