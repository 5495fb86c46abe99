# Agreement bench

The agreement bench compares the fitted models with the transistors on the loop's response to a step. It is the command bench `agree`, served by the model bench's own script (`benches/model_bench.py --agree`, code in benches/model/agree.py), so the block fit that the model uses is the same one that the model bench makes at that corner.

## Runs

At the start two jobs run side by side. One is the model bench's block fit at the corner (DCO band law and fine law, TDC thresholds, delays and latency), written to model_params.txt. The other is the loop bench's start routine (`loop_bench.prepare`): the presets for 5.0 GHz from DCO runs, the TDC step from a short run of the line, the gains that the trim would set from this corner's g (Kp = 0.165/g, Ki = 0.0025/g), one open-loop run of the whole deck that corrects the fine preset, and one run with the reference held after its first edge that places the second reference edge at the wanted start phase (zero unless `--start-phase-lsb` is given).

Three transistor runs of the whole loop deck then run side by side, each in its own folder with one ngspice thread and the product logic in d_cosim, preset through its overrides. Each starts from lock and holds the reference clock for 4 cycles after the second reference edge. From the next edge on, the reference source is changed:

| Run | Change of the reference source | Size at the corner | Gates |
|---|---|---|---|
| phase_step | every later edge moved later | 8 TDC steps | agree.phase_step_error_pct |
| frequency_step | every later period longer | one TDC step, so the phase drifts one code a cycle | agree.frequency_step_error_pct |
| fine_step | every later period longer | N times the DCO's period change for one fine code | nothing, printed only |

The TDC step is the one measured by the start routine. No switch in the product serves the test, since only the bench's source moves.

## Model from the run's own state

For every run the bench reads the divider-to-reference edge time of each reference edge (rising ref_clk and div_clk at mid-supply, the divider edge nearest each reference edge) and the logic's record of that edge (fine code and integrator with its 16-bit fraction). The model starts at the latest edge before the step whose fine code equals the fine code that the integrator alone loads (rounded half up). There the logic holds exactly the integrator and fine code that an override preset loads, so the model top (benches/model/agree_tb.sv, with the fitted parameter file) is preset with that integrator, band and the same gains. A first model run holds the reference after its load edge and finds the model's divider edges. The second run places its next reference edge so that the model's divider edge lies at the transistor run's own edge time of the start edge, and from there repeats the transistor run's reference intervals, step included. The bench fails when the model's start edge is more than 0.1 ps from the transistor's or its fine code differs.

## Figure

Over the 28 reference cycles from the step on, the figure is

    error = rms(t_model - t_transistor) / rms(t_transistor - t_before)

in percent, where t is the divider-to-reference edge time of a cycle and t_before the transistor's mean edge time from the start edge to the step. The measurement fails on a missing divider edge within half a period of a reference edge, a logic record more than 100 ps from its reference edge, an unknown integrator, too few cycles or a transistor response of zero. Its tests (tests/test_agree.py) include the test of review finding R4 on a quantised PI loop with one cycle of latency: a model with g 5% off reads 5.2 to 7.1%, one with g doubled or halved 45 to 74%, and a garbled record fails.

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

Both rows are missed at ss_wire2 and stand in the pending list (first attempt). What was read: after the phase step the model's edge time recovers faster than the transistors' (cycles 4 to 8: model -53 to -10 ps, transistors -62 to -26 ps), so the model's loop gain there is the higher one. The TDC's thresholds from the block fit at ss_wire2 are not evenly spaced: about 12 ps a code below code 8 and about 6 ps above it (coarse sweep of the model bench), while the start routine's step from the line is 11.46 ps; at tt the two measures differ by 3% (6.75 and 6.96 ps). The TDC bench drives the line in 320 ps cycles, and at ss_wire2 its flops resolve late within them (the note on the retime latency), so the suspicion is that the bench's short cycles, not the TDC in the loop, give the narrow upper codes. This was not tested: the next attempt is a TDC bench with longer cycles, whose thresholds are then compared with the line's step at ss and ss_wire2.

The runs at start phases of 0.1, 0.25 and 0.45 LSB (review finding R4) were started at tt on 295f562 and stopped after a few minutes to leave the machine to the whole CI run. They are not made yet and stand in the pending list.
