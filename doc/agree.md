# Agreement bench

The agreement bench compares the fitted models with the transistors on the loop's response to a step. It is the command bench `agree`, served by the model bench's own script (`benches/model_bench.py --agree`, code in benches/model/agree.py), so the block fit that the model uses is the same one that the model bench makes at that corner.

## Runs

At the start two jobs run side by side. One is the model bench's block fit at the corner (DCO band law and fine law, TDC thresholds, delays and latency), written to model_params.txt. Its DCO part runs on one thread and its divider and TDC parts in turn on another, each in its own run folder with one ngspice thread. Its TDC thresholds are each measured from below and from above and fitted midway, and their mean step is checked against the line's stage delay (Model bench, Divider and TDC). The other is the loop bench's start routine (`loop_bench.prepare`): the presets for 5.0 GHz from DCO runs, the TDC step from a short run of the line, the gains that the trim would set from this corner's g (Kp = 0.165/g, Ki = 0.0025/g), one open-loop run of the whole deck that corrects the fine preset, and one run with the reference held after its first edge that places the second reference edge at the wanted start phase (zero unless `--start-phase-lsb` is given).

Two transistor runs of the whole loop deck follow side by side. They start once the start routine is done and the block fit is down to its last part, which goes on beside them, so the bench never has more than three ngspice runs at a time. Neither the step runs nor the fit depend on the other, so the figures are those of a bench that runs them in turn. The step runs are each in its own folder with one ngspice thread and the product logic in d_cosim, preset through its overrides. Each starts from lock and holds the reference clock for 4 cycles after the second reference edge. From the next edge on, the reference source is changed:

| Run | Change of the reference source | Size at the corner | Gates |
|---|---|---|---|
| phase_step | every later edge moved later | 8 TDC steps | agree.phase_step_error_pct |
| frequency_step | every later period longer | one TDC step, so the phase drifts one code a cycle | agree.frequency_step_error_pct |

The TDC step is the one measured by the start routine, from the line's stage delay. The bench prints it beside the mean step of the fitted thresholds (tdc_step_line_ps and tdc_step_fitted_ps). No switch in the product serves the test, since only the bench's source moves. Up to commit cf3199d the bench made a third run, a step of the period by N times the DCO's period change for one fine code, which gated no row and took a third of the bench's CPU, so it was dropped. Its figure (fine_step_error_pct) stands in the older records below.

Every transient run of the whole loop deck (the start routine's open-loop and edge runs and the step runs) is written by the loop bench's deck and uses its solver, KLU (`.options method=trap klu`, SOLVER in benches/loop_bench.py). The decks of the block fit use ngspice's default sparse solver. The second attempt at ss_wire2 below shows it: its decks (phase_step/loop.sp and the two others) carry that option, and ngspice logged "Using KLU as Direct Linear Solver". The agree bench has used KLU since it was added in 88a3463, so every agree figure recorded below comes from KLU runs, and no run of the step decks without KLU was made to compare.

## Model from the run's own state

For every run the bench reads the divider-to-reference edge time of each reference edge (rising ref_clk and div_clk at mid-supply, the divider edge nearest each reference edge) and the logic's trace record of that edge, which holds every register of the PI filter after it: fine, the integrator with its 16-bit fraction and the two bits below it, the residue of a held fraction and the held flag, the sub-LSB bank's registered offset, mode and kept code, its errors error_1 and error_2, and its LFSR, besides the bank's code fine_sub that follows from them (Closed loop on transistors, Logic in the deck). The model starts at the edge before the step.

A preset over the bus loads the integrator alone, and the load sets fine to the integrator rounded half up, the bank to 0 with both errors cleared and leaves the LFSR where rst_n put it. In lock fine sits about one code under the filter's target, with the bank carrying the rest, so no edge's state can be reached from a preset. The model top (benches/model/agree_tb.sv, with the fitted parameter file) is therefore preset with the integrator of the start edge, band and the same gains, and the rest of the state is forced from the record: 0.5 ps after the edge that leaves the start state, integrator_quarter, fine, residue, held_before, bank_offset, bank_mode, last_sub, error_1, error_2 and lfsr of pi_filter are forced to the transistor run's values and held for half a reference period, across the filter's own update at that edge, then released, so the filter's first running edge starts from them. A first model run holds the reference after its load edge and finds the model's divider edges. The second run places its next reference edge so that the model's divider edge lies at the transistor run's own edge time of the start edge, and from there repeats the transistor run's reference intervals, step included. The model's record of every reference edge carries the same state, and the bench fails when the model's start edge is more than 0.1 ps from the transistor's or when any part of its state after the start edge differs from the transistor's record.

Before the sub-LSB bank the model was started from the integrator alone, at the latest edge before the step whose fine code the integrator's preset reproduced, with the residue replayed from the records. tests/test_agree_start.py checks the start on the model itself: a model run at band 8 of the committed tt fit (tests/cases/model_fit_tt.txt), with the bank at work and fine one code under the rounded integrator at edge 14, is started again from its own record of that edge, and the restarted run must give every later record (state, code and the whole filter state) exactly and every divider edge within 0.2 ps. The same restart with the bank's errors cleared must depart from it. The run uses ki = 273, an odd code, so that the integrator's two low bits move. The test also plants nine bugs in copies of agree_tb.sv, each force of fine, bank_offset, bank_mode, last_sub, integrator_quarter, error_1, error_2 and lfsr dropped in turn and the forces made only after the filter's first edge, and requires the restart to depart in each. A dropped force of held_before is not planted, since the flag is 0 at every edge of that run, held or not.

## Figure

Over the 28 reference cycles from the step on, the figure is

    error = rms(t_model - t_transistor) / rms(t_transistor - t_before)

in percent, where t is the divider-to-reference edge time of a cycle and t_before the transistor's mean edge time from the start edge to the step. The measurement fails on a missing divider edge within half a period of a reference edge, a logic record more than 100 ps from its reference edge or without the bank's state, an unknown integrator, too few cycles or a transistor response of zero. Its tests (tests/test_agree.py) include the test of review finding R4 on a quantised PI loop with one cycle of latency: a model with g 5% off reads 5.2 to 7.1%, one with g doubled or halved 45 to 74%, and a garbled record fails.

## Runs made

One run at tt of commit 88a3463, outside CI (`python3 benches/model_bench.py --agree --corner tt --out DIR`), on a loaded machine:

| Figure | Value |
|---|---|
| phase step (8 TDC steps of 6.751 ps) | 54.0 ps |
| rms transistor response, phase step | 22.45 ps |
| agree.phase_step_error_pct | 14.69 |
| rms transistor response, frequency step | 42.19 ps |
| agree.frequency_step_error_pct | 14.02 |
| fine_step_error_pct (printed, gates nothing) | 19.23 |
| model start | the edge before the step in all three runs |
| CPU, wall | 3,408 s, 1,341 s |

In the whole CI run of d82678e the bench gave phase 14.69%, 17.33% and 9.31% and frequency 14.02%, 18.17% and 9.53% at tt, ss and ff, and no figure at ss_wire2, where the block fit stopped on the retime latency (the failure note on the model bench at ss_wire2).

One run at ss_wire2 of commit 295f562, outside CI (`python3 benches/model_bench.py --agree --corner ss_wire2 --out DIR`), with a whole CI run beside it on the machine:

| Figure | Value |
|---|---|
| TDC step of the start routine (the line), of the block fit (thresholds) | 11.464 ps, 9.576 ps |
| phase step (8 TDC steps of the line) | 91.7 ps |
| rms transistor response, phase step | 36.83 ps |
| agree.phase_step_error_pct | 22.86 (row: at most 20) |
| rms transistor response, frequency step | 68.98 ps |
| agree.frequency_step_error_pct | 39.74 (row: at most 20) |
| fine_step_error_pct (printed, gates nothing) | 40.18 |
| CPU, wall | 3,081 s, 1,439 s |

Both rows were missed at ss_wire2 (first attempt). What was read: after the phase step the model's edge time recovers faster than the transistors' (cycles 4 to 8: model -53 to -10 ps, transistors -62 to -26 ps), so the model's loop gain there is the higher one. The TDC's thresholds from the block fit at ss_wire2 are not evenly spaced: about 12 ps a code below code 8 and about 6 ps above it (coarse sweep of the model bench), while the start routine's step from the line is 11.46 ps; at tt the two measures differ by 3% (6.75 and 6.96 ps). The TDC bench drives the line in 320 ps cycles, and at ss_wire2 its flops resolve late within them (the note on the retime latency), so the suspicion is that the bench's short cycles, not the TDC in the loop, give the narrow upper codes. This was not tested: the next attempt is a TDC bench with longer cycles, whose thresholds are then compared with the line's step at ss and ss_wire2.

The second attempt at ss_wire2 ran on commit 3101077 with the run-folder fix committed as b79d081 (`python3 benches/model_bench.py --agree --corner ss_wire2 --out DIR`), after the model bench's TDC sweep was given 640 ps cycles and every threshold was measured from below and from above (Model bench, Divider and TDC). Other helpers' runs shared the machine.

| Figure | First attempt (295f562) | Second attempt (3101077) |
|---|---|---|
| TDC step of the fitted thresholds (all 15 bins), of the line | 9.576 ps, 11.464 ps | 11.578 ps, 11.464 ps |
| mean fitted step from threshold 2 to 16 over the line's | | 1.0097 |
| TDC hysteresis from below less from above, mean and range | not measured | 11.02 ps, 9.75 to 12.42 ps |
| gains of the start routine (g, Kp, Ki) | | 0.4028, 0.40961, 0.006206 |
| model start | | the edge before the step in all three runs, at -5.92 ps |
| rms transistor response, phase step | 36.83 ps | 36.83 ps |
| agree.phase_step_error_pct | 22.86 | 8.50 |
| rms transistor response, frequency step | 68.98 ps | 68.98 ps |
| agree.frequency_step_error_pct | 39.74 | 15.83 |
| fine_step_error_pct (printed, gates nothing) | 40.18 | 26.72 |
| CPU, wall | 3,081 s, 1,439 s | 2,626 s, 1,364 s |

Both rows are met at ss_wire2 in the second attempt, so no third attempt was made. The transistor runs gave the same responses as in the first attempt, so the change is the model's alone. In the per-cycle records (phase_step.txt and frequency_step.txt of the run) the model now follows the phase step's recovery within 0.2 to 4.4 ps over cycles 0 to 16. After the frequency step the transistor loop settles 9 to 17 ps (about one LSB) further from zero than the model over cycles 12 to 24 (-81 to -84 ps against -66 to -73 ps). That is the size of the TDC flops' hysteresis at ss_wire2 (Reference buffer, TDC and retiming flops, History of the TDC flops), which the model does not have, and it is the largest term left in the frequency step's figure. The retime latency was one cycle in the fit, as in the loop.

The fitted and line TDC steps at every corner, from the block fits of commit 3101077 (`--fit-only` at ss and ff, the model bench at tt, the agree bench above at ss_wire2), all on the same tree:

| Corner | fitted step, 15 bins (ps) | fitted step from threshold 2 (ps) | line step (ps) | ratio | hysteresis, mean (ps) |
|---|---|---|---|---|---|
| tt | 6.855 | 6.835 | 6.751 | 1.0125 | 4.19 |
| ss | 9.332 | 9.329 | 9.223 | 1.0115 | 6.47 |
| ff | 5.193 | 5.163 | 5.097 | 1.0129 | 2.70 |
| ss_wire2 | 11.578 | 11.574 | 11.464 | 1.0097 | 11.02 |

The agree rows at tt, ss and ff were not rerun with the revised fit.

The runs at start phases of 0.1, 0.25 and 0.45 LSB (review finding R4) were started at tt on 295f562 and stopped after a few minutes to leave the machine to a whole CI run.

They were then made at tt on commit 3101077 with that run-folder fix (b79d081), the design and fit of the second attempt, outside CI, one at a time (`python3 benches/model_bench.py --agree --corner tt --start-phase-lsb P --out DIR`), with other helpers' runs on the machine:

| Start phase (LSB) | start phase (ps) | model start | agree.phase_step_error_pct | agree.frequency_step_error_pct | fine_step_error_pct | CPU, wall (s) |
|---|---|---|---|---|---|---|
| 0.1 | 0.68 | edge before the step, -6.55 ps | 22.03 (row: at most 20) | 15.65 | 26.20 | 3,311, 1,546 |
| 0.25 | 1.69 | no figure | not measured | not measured | not measured | |
| 0.45 | not run | | | | | |

The fitted and line TDC steps of these runs were 6.855 and 6.751 ps, and the start routine's gains g 0.6016, Kp 0.27427, Ki 0.004156. At 0.1 LSB the phase step misses the row at tt. Its per-cycle record shows the model recovering faster than the transistors from cycle 2 on (cycle 4: model -36.7 ps, transistors -43.6 ps), and the transistor loop staying 4 to 10 ps further from zero over cycles 19 to 27 (-7 to -11 ps against -1.5 to -5 ps). The offset is of the size of the TDC flops' hysteresis at tt (4.2 ps on average), which the model does not have. The agreement of the phase step therefore depends on the start phase at tt as R4 foresaw, and a model of the TDC with the measured hysteresis of each threshold is the step that the record points to. The 0.25 LSB run finished its block fit and its three transistor runs, but its model runs did not compile, because the working tree was rebased under the running bench and the testbench on disk then included the shared APB host that the running script did not yet name; the present tree compiles it. It gave no figure. The 0.45 LSB run was not made, since one agree run at a time left no room for it before the end of this work, and it stays in the pending list.

The runs at 0.25 and 0.45 LSB were then made at tt on commit 7c8425f, whose bench and models are those of the present tree, outside CI and one at a time (`python3 benches/model_bench.py --agree --corner tt --start-phase-lsb P --out DIR`), with other helpers' runs on the machine. The 0.1 LSB figures are those of the earlier tree of commit 3101077 above, which was not run again.

| Start phase (LSB) | start phase (ps) | model start | agree.phase_step_error_pct | agree.frequency_step_error_pct | rms transistor response, phase and frequency step | CPU, wall (s) |
|---|---|---|---|---|---|---|
| 0 (run of cf3199d above) | 0 | edge before the step, -5.79 ps | 20.94 (row: at most 20) | 18.30 | 22.45 ps, 42.19 ps | 5,193, 2,483 (three step runs) |
| 0.1 (3101077) | 0.68 | edge before the step, -6.55 ps | 22.03 (row: at most 20) | 15.65 | | 3,311, 1,546 |
| 0.25 | 1.69 | two edges before the step, -4.28 ps | 20.49 (row: at most 20) | 16.18 | 23.54 ps, 43.06 ps | 3,518, 1,398 |
| 0.45 | 3.04 | two edges before the step, -5.50 ps | 20.49 (row: at most 20) | 15.78 | 23.16 ps, 41.40 ps | 3,549, 1,460 |

At every start phase the frequency step meets its row and the phase step misses it, by 0.5 to 2.0 points, so the miss at tt is not an accident of one start phase. The diagnostic rerun of the model side with the fitted DCO periods scaled to the whole deck's open-loop frequency (Third attempt at tt) gave 7.89% for the phase step and 7.50% for the frequency step on the 0.25 LSB run's transistor results, against 20.49% and 16.18% as fitted.


### Whole CI run of 61d4c36

The whole `.ci/run` of commit 61d4c36 on a clean clone, with the TDC fit from settled sweep cycles at every corner, gave these figures (phase step, frequency step, one-fine-code step, wall time):

| Corner | Phase step (%) | Frequency step (%) | Fine step (%, gates nothing) | Wall (s) |
|---|---|---|---|---|
| tt | 20.94 (row: at most 20) | 18.30 | 23.80 | 2,201 |
| ss | 10.11 | 12.72 | 16.53 | 2,054 |
| ff | 13.61 | 12.74 | 17.22 | 2,360 |
| ss_wire2 | 8.50 | 15.83 | 26.72 | 2,005 |

The revised fit mends ss_wire2 and ss and improves ff, but the phase step at tt, 14.69% with the earlier fit, now misses the row by 0.94 points, as the run at a start phase of 0.1 LSB at tt did (22.03%). The fit gives the model the midpoint of each threshold's two values, while the transistor TDC's flops remember their previous word (3 to 5 ps at tt), so the transistor loop settles a few ps further from zero than the model after the step. This is the second recorded attempt on the agreement rows. The row stands in the pending list with this figure; the next attempt is a model TDC that carries both thresholds of each code.

### Third attempt at tt: a TDC model with memory

The third attempt gave the model's TDC both thresholds of each flop. A flop whose previous bit was 1 switches at its threshold from above, one whose previous bit was 0 at its threshold from below, and early in the same way. The fit wrote both sets into the parameter file. At tt the thresholds from below lie 2.99 to 5.26 ps above those from above (4.19 ps on average) and early's 6.71 ps, so the flops lean toward their previous bit as expected. This model is on the branch tdc-memory (commit 430e68f) and was not merged, for the reasons below.

The bench was first run at tt as it stood, on commit cf3199d with the one-fine-code run still in (`python3 benches/model_bench.py --agree --corner tt --out DIR`). It gave the figures of the CI run of 61d4c36 again. The model side was then rerun alone against this run's transistor results, with the run's fit and the printed thresholds of each side, by a script outside the project.

| Figure | Run on cf3199d | Model side again, midpoints | Model side again, with memory | Whole run with memory (430e68f) |
|---|---|---|---|---|
| agree.phase_step_error_pct | 20.94 (row: at most 20) | 20.93 | 22.12 | 22.12 |
| agree.frequency_step_error_pct | 18.30 | 18.30 | 12.01 | 12.01 |
| fine_step_error_pct (gates nothing) | 23.80 | | | not run |
| rms transistor response, phase and frequency step | 22.45 ps, 42.19 ps | | | 22.45 ps, 42.19 ps |
| model start | the edge before the step, -5.79 ps | | | the edge before the step, -5.79 ps |
| CPU, wall | 5,193 s, 2,483 s | | | 3,580 s, 1,476 s |

The whole run on 430e68f (`python3 benches/model_bench.py --agree --corner tt --out DIR`) gave the same figures as the model side rerun alone. The memory moves the model's phase-step response in 4 of the 28 cycles only, and the figure grows by 1.2 points, so the row is still missed at tt and the change was kept out of the product. It brings the frequency step's settled level about 4 ps closer to the transistors'. What the per-cycle records show instead is a difference in the DCO's frequency. Over cycles 0 to 4 after the phase step, before the loop's correction has taken hold, the model's divider edge moves ahead of the transistors' by 1.1 to 1.5 ps a cycle (2.5 ps at cycle 1, 6.6 ps at cycle 4), and in the cycle before the step, at fine code 72 in both, it drifts 1.88 ps where the transistors drift 0.76 ps (0.16 ps in the frequency run). At band 8 and fine 72 the fitted DCO model runs at 4.997643 GHz, while the start routine's open-loop run of the whole deck at the same codes gave 4.998772 GHz. The ring in the whole deck is thus 226 ppm faster than the model, which is 0.9 ps a reference cycle, or about 0.2 fine code.

As a diagnosis, the model side was rerun once more with every fitted DCO period scaled by that ratio (4.997643/4.998772). It gave 10.35% for the phase step and 7.91% for the frequency step with the midpoint thresholds, and 11.60% and 5.18% with memory. The scaling is not in the bench and was tried on this one run only. The largest term at tt is therefore the model's DCO frequency at the start code, not the TDC's memory, and the next attempt is a model whose DCO is started at the whole deck's own frequency, from the start routine's open-loop run (failure note on the agreement at tt).

The two transistor runs are the same up to the step edge, yet their divider edges of the step cycle lie 0.60 ps apart. In the frequency run the reference source's ramp at that edge starts 13 ps before the divider edge.

### Run with the sub-LSB bank

The revised DCO (sub-LSB bank, a supply of its own) with the logic that drives the bank, and the model started from the filter's whole state, was run at tt on commit 4ec6682, outside CI, with another helper's loop run on the machine (`python3 benches/model_bench.py --agree --corner tt --out DIR`). The block fit used the nominal sub-LSB weights, since this bench does not refit them.

| Figure | tt, 4ec6682 | tt, CI run of 61d4c36 (before the bank) |
|---|---|---|
| TDC step of the fitted thresholds, of the line (ps) | 6.855, 6.751 | 6.855, 6.751 |
| gains of the start routine (g, Kp, Ki) | 0.5248, 0.31438, 0.004763 | 0.6016, 0.27427, 0.004156 |
| model start | the edge before the step, -5.62 ps | the edge before the step, -5.79 ps |
| filter state at the start edge (phase run) | fine 55, fine_sub 10, integrator 56.971 | |
| rms transistor response, phase step | 21.77 ps | 22.45 ps |
| agree.phase_step_error_pct | 5.05 | 20.94 (row: at most 20) |
| rms transistor response, frequency step | 39.88 ps | 42.19 ps |
| agree.frequency_step_error_pct | 9.19 | 18.30 |
| CPU of the step runs, of the bench, wall (s) | 1,702, 2,949, 1,821 | |

At the start edge fine lies two codes under the integrator rounded, so the start from a preset alone, as the bench made it before, would have found no edge to start from. In the per-cycle record of the phase step the model lies within 1.3 ps of the transistors over cycles 0 to 9. After the frequency step the transistors settle up to 5.6 ps further from zero than the model over cycles 25 to 27 (-45.7 against -40.1 ps at cycle 25), of the size of the TDC flops' memory at tt. Why the phase step's figure fell from 20.94% to 5.05% was not examined: the DCO, the logic, the fit and the start all changed together, and the model's frequency at the start code, the cause found in the third attempt, was not compared in this run. The other corners were not run.

### Sub-LSB weights at the lock code

In the whole CI run of 5e2b5be, after the DCO revision, the phase step read tt 9.32%, ss 7.51%, ss_wire2 13.44% and ff 22.14%, and the frequency step 4.81 to 15.00%. The cause at ff was traced from that run's records alone (/work/records/agree_5e2b5be/ff), with scripts outside the project. In the per-cycle record of the phase step the model's divider edge lies 1.2 to 2.1 ps ahead of the transistors' over cycles 0 to 5, and the model's loop then settles 3.9 to 4.9 ps further from zero than the transistors' over cycles 18 to 27 (cycle 25: -5.17 ps against -0.43 ps). The frequency step shows an offset of the same sign, 2.4 to 4.2 ps from cycle 10 on.

Neither the retime latency nor the dither parts the two. Both logic records take each TDC word one cycle after its edge, as the fit's latency of one cycle says, and the model's LFSR follows the transistors' record edge for edge. The DCO's frequency in lock does. Each divider interval of the transistor runs, set against the fitted model's period at the fine and sub-LSB codes in force in that cycle (32 cycles from 14 ns on), gives the figures below. At ff one fine code moves the divider edge 3.38 ps a reference cycle.

| Figure at ff, CI run of 5e2b5be | phase step run | frequency step run |
|---|---|---|
| transistor interval less model interval at the same codes, mean | +0.54 ps (standard error 0.08) | +0.81 ps (0.07) |
| the same with the sub-LSB weights read at fine 58 (table below) | +0.18 ps | +0.35 ps |
| sub-LSB weights from a least-squares fit of both runs' intervals to the code bits | 0.18 0.30 0.59 1.25 (±0.03 to 0.05) | |
| sub-LSB weights of the fit, read at fine 0 | 0.1162 0.2541 0.5513 1.1177 | |

The model's DCO is thus about 0.2 fine codes fast in lock, and with kp at 0.224 fine codes a TDC code the proportional path holds that with about one TDC code of phase, which the integrator removes only over about kp/ki = 66 cycles. The DCO runs of the model bench's deck at band 19 and fine 58 put the sub-LSB bits 10 to 38% heavier there than at fine 0 (Model bench, Sub-LSB bank). The start frequency, the cause found at tt before the revision, is not the term at ff. The whole deck's open-loop run of the start routine at band 19 and fine 58 gave 5.000362 GHz against the model's 5.000488 GHz, 0.1 ps a reference cycle. At the other corners the offsets in lock do not follow the open-loop ones either (tt +0.30 ps open, +0.07 ps in lock, ss -0.06 and -0.51 ps, ss_wire2 -0.52 and -1.19 ps), so the model was not started at the open-loop frequency.

The model bench now reads the sub bits at the fitted law's code nearest 200 ps (commit 6951909). Before the bench was run, the model side alone was rerun against the transistor results of the CI run with weights read that way from DCO runs outside the bench, at every corner.

| Corner | phase step, CI run of 5e2b5be | phase step, weights at the lock code | frequency step, CI run | frequency step, weights at the lock code |
|---|---|---|---|---|
| tt | 9.32 | 11.36 | 4.81 | 5.18 |
| ss | 7.51 | 5.36 | 7.78 | 5.93 |
| ff | 22.14 (row: at most 20) | 9.01 | 9.42 | 3.42 |
| ss_wire2 | 13.44 | 11.17 | 15.00 | 11.12 |

The bench was then run at ff on commit 6951909, outside CI, with other helpers' runs on the machine (`python3 benches/model_bench.py --agree --corner ff --out DIR`).

| Figure at ff | CI run of 5e2b5be | 6951909 |
|---|---|---|
| dco_sub_code, dco_sub_weights | (fine 0) 0.1162 0.2541 0.5513 1.1177 | band 19 fine 58, 0.1598 0.3080 0.6209 1.2282 |
| TDC step of the fitted thresholds, of the line (ps) | 5.193, 5.097 | 5.193, 5.097 |
| gains of the start routine (g, Kp, Ki) | 0.7382, 0.22352, 0.003387 | 0.7382, 0.22352, 0.003387 |
| model start | the edge before the step, -1.13 ps | the edge before the step, -1.13 ps |
| rms transistor response, phase and frequency step | 16.520 ps, 31.872 ps | 16.520 ps, 31.872 ps |
| agree.phase_step_error_pct | 22.14 (row: at most 20) | 9.03 |
| agree.frequency_step_error_pct | 9.42 | 3.41 |
| CPU of the DCO part, of the block fit, of the step runs (s) | 467.4, 1,340.4, 2,504.0 | 470.8, 1,269.7, 2,993.7 |
| CPU, wall of the bench (s) | 4,326.6, 2,688.7 | 4,685.2, 1,997.7 |

The transistor runs gave the same responses as in the CI run, so the change is the model's alone. The model now lies within 0.8 ps of the transistors over cycles 0 to 8 of the phase step, and it settles 1.5 to 2.6 ps further from zero over cycles 18 to 27. That is about the TDC flops' memory at ff (2.70 ps on average), which the model does not have, and the rest of the DCO's offset in lock (0.18 ps a cycle above). The base run of the sub bits adds one run of the fine law's length to the DCO part, about 5 s of CPU a corner by the share of time steps that the model bench's page gives for these runs, which is within the spread of the DCO part's CPU on a loaded machine. The step runs' decks are those of the CI run, so their CPU differs with the machine's load only.

The bench was run at tt as well, on commit 14c1f92, whose code is that of 6951909, outside CI with other helpers' runs on the machine (`python3 benches/model_bench.py --agree --corner tt --out DIR`). ss and ss_wire2 were not run with the fix, and their figures are those of the model side rerun above.

The whole CI run of df851e3, which carries the fix and the logic's registered bank offset, gave the phase step at 11.36% (tt), 5.37% (ss), 9.03% (ff) and 11.17% (ss_wire2), and the frequency step at 5.18, 5.93, 3.41 and 11.12%, the figures of the runs above at every corner.

| Figure at tt | CI run of 5e2b5be | 14c1f92 |
|---|---|---|
| dco_sub_code, dco_sub_weights | (fine 0) 0.1554 0.3092 0.6138 1.2244 | band 8 fine 57, 0.1746 0.3299 0.5807 1.2276 |
| TDC step of the fitted thresholds, of the line (ps) | 6.855, 6.751 | 6.855, 6.751 |
| gains of the start routine (g, Kp, Ki) | 0.5248, 0.31438, 0.004763 | 0.5248, 0.31438, 0.004763 |
| model start | the edge before the step, -4.03 ps | the edge before the step, -4.03 ps |
| rms transistor response, phase and frequency step | 20.584 ps, 34.383 ps | 20.584 ps, 34.383 ps |
| agree.phase_step_error_pct | 9.32 | 11.36 |
| agree.frequency_step_error_pct | 4.81 | 5.18 |
| CPU of the DCO part, of the block fit, of the step runs (s) | 387.1, 1,281.7, 2,181.0 | 459.9, 1,389.2, 2,335.4 |
| CPU, wall of the bench (s) | 3,836.5, 2,479.8 | 4,092.8, 1,638.1 |

Both figures at tt match the rerun of the model side to the second decimal. The phase step's figure grows by 2 points there, because the model settles 0.4 to 0.7 ps further from zero than before over cycles 11 to 27 (1.6 to 3.1 ps from the transistors, against 1.1 to 2.4 ps), and the row is still met with 8.6 points to spare.

### Cost of the bench

Both runs above ran at tt with other helpers' runs on the machine. The run on cf3199d made three step runs after the block fit, which took 1,265 s in turn (DCO 271 s, divider 32 s, TDC 962 s), and its step runs took 3,585 s of CPU. The run on 430e68f has the present bench, with two step runs that started beside the fit's TDC part once the start routine was done. Its fit wrote the same parameter file as the run on cf3199d apart from the four keys of the TDC's memory, its step runs took 2,150 s of CPU, and the bench took 3,580 s of CPU and 1,476 s of wall time against 5,193 s and 2,483 s.
