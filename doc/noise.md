# Noise budget

The noise budget estimates the rms jitter of the locked loop at 5.0 GHz, integrated from 100 kHz to 100 MHz, which the specification's jitter row limits to 5 ps (stretch 4 ps). ngspice has no periodic noise analysis and its devices are silent in a transient, so every noise figure here is an estimate from simulated sensitivities and from device noise densities of ngspice .noise. It is never the jitter of a noiseless run. The model bench runs the budget at its corner after the model runs and prints `jitter_ps` (the row model.jitter_ps), one `jitter_TERM_ps` line for each term, `jitter_noise_ps` for the noise terms together and `jitter_deterministic_ps`. The equations are in model/noise_budget.py and the simulations in benches/noise/.

Each noise term is a one-sided density of the output's time error, taken through the loop's transfer and integrated over the band. The terms are independent, so the noise is their root-sum-square. The phase noise at 5.0 GHz is L(f) = (2π f_out)² S_x(f) / 2.

The loop's own tones are not noise. The model in lock at its worst settled fraction of a fine code shows a deterministic time error (Model bench, Spurs at any offset), and `jitter_ps` is the root-sum-square of the noise and that error, rms from 100 kHz to 100 MHz at the fraction where it is largest. It is read from the spur runs' records of 16,384 cycles with the mean alone taken out, which changed it by 1% or less against the earlier 2,048 cycles with the linear drift taken out (Model bench, Spurs at any offset). Part of that error is the same sub-LSB rounding that the rounding term counts as noise, so the sum counts it twice and errs high.

## Loop

The loop is the discrete-time PI loop at the reference rate with one reference cycle of latency, with z = exp(j2πf/f_ref). A fine code set at one reference edge drifts the divider phase between the next two, so P(z) = z⁻² / (1 - z⁻¹), and the loop gain is L(z) = P(z) g (Kp + Ki / (1 - z⁻¹)) with g = trim_g, Kp and Ki as the model run reports them. The band, 100 MHz, lies below half the reference rate.

| Term | Source density | Transfer to the output |
|---|---|---|
| dco | free-running phase noise (W + F/f) / (2πf)² of the DCO | 1 / (1 + L) |
| tdc | Δ²/12 an edge at the reference rate, Δ the fit's TDC LSB | L / (1 + L) |
| rounding | (s·u)²·(1/12 + 1/16) an edge at the reference rate, s the drift of one fine code in a reference cycle and u the sub-LSB unit in fine codes | (1 - z⁻¹)² P / (1 + L) |
| reference | edge noise of the reference buffer's stages | L / (1 + L) |
| divider | edge noise of the DCO's div buffer and the divider's stages | L / (1 + L) |
| output | edge noise of the DCO's clk buffer and outdrv at every output edge | 1 |

A white edge noise of variance σ² at rate f_e has the density 2σ²/f_e, and a flicker part adds K_x/f. The rounding step s is N times the slope of the fitted DCO period over four fine codes either side of the code nearest 200 ps. In lock the PI filter drives the sub-LSB bank and carries the remainder below one unit by second-order error feedback, with a one-bit dither of a quarter unit either way ahead of the quantizer (Logic, PI filter). The fed-back error carries the dither, so its variance is 1/12 + 1/16 units², and it reaches the DCO shaped by (1 - z⁻¹)². u is the fitted bank's span over its 15 steps (dco_sub_weights).

The second-order shaping moves the error to high offsets. The band runs to 100 MHz, 0.4 of the reference rate, where |1 - z⁻¹|² is 3.6, so in this band it leaves about 1.2 times the rms of first-order shaping on the same unit. What it removes are the low-offset tones that a slowly moving remainder makes, which spur_any judges. The unit of a sixth of a code is what shrinks the term.

## DCO

The impulse sensitivity function of the DCO (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", IEEE JSSC 1998) is taken from one transient of the DCO with the loads of the dco bench: clk into outdrv and the 200 fF lane, div into presc45 dividing by 4. The band and fine code are those nearest 5.0 GHz in the corner's fitted DCO law. The transient runs at a 1 ps step, and 48 kicks of 1 fC (triangular current pulses 2 ps wide) go into ring1, ring2, ring3 and the node between the enabled pull-down pair of ring1, 12 phases each, one every two periods from 2.4 ns, about 2.2 ns after the enable edge. The four nodes take turns, and the sign of a node's kicks alternates from one phase to the next, so the second-order part of the response does not build up over the cycle. Around each kick the crossings of the three ring nodes, rising and falling, are fitted to one period with one offset for each of the six edge families and a step for the edges after the kick. A kick disturbs the ring's amplitude for about a quarter of a period, so the edges of the half period after it are skipped, and a fit that leaves more than 0.1 ps rms fails the bench. The step gives the phase advance, and the sensitivity h = Δφ/Δq (rad/C, which is Γ/q_max in the paper's terms) is fitted over the phase with four harmonics.

The bias points are 24 instants of the last cycle before the first kick. Every transistor with its drain or source on a kicked node is placed alone in a .noise deck at each of them with all four terminals held at the transient's voltages, and the noise of its drain current is read through a 1 Ω current-controlled source from 10 kHz to 1 GHz. Each density is split into K/f + W from the two lowest and two highest points, and a density that departs from that form by more than 5% fails the bench. The noise decks use the default solver, because KLU breaks .noise, and the bench fails if the corner's header selects KLU.

With S_w(t) + K(t)/f the density of a transistor's drain current at phase t of the cycle, and h_eff the sensitivity of its source node less that of its drain node, the free-running phase noise is S_φ(f) = (W + F/f) / (2πf)², where

- W = Σ ⟨h_eff² S_w(t)⟩ over the cycle, the cyclostationary white noise,
- F = Σ ⟨h_eff sign(I_d) √K(t)⟩², the flicker noise, which upconverts only through the mean of the sensitivity weighted by its own modulation.

Its flicker corner F/W is printed as `dco_flicker_corner_mhz`, and L at 1 MHz as `dco_free_1mhz_dbc`. The far plates of the coarse capacitors whose switch is off follow their ring node, so the noise of their bias resistors is counted as injected at the ring node. A plate whose switch is on is held by the channel, and its noise reaches the ring only as jωC times a small noise voltage. Those plates are left out and counted in `dco_plates_left_out`.

## Buffer and divider stages

The reference buffer, the divider and the buffers that leave the ring are digital chains, and their noise is taken stage by stage. A transient of each chain is traced back from the output edge: the stage of a switching node is the set of transistors channel-connected to it, and its trigger is the gate among them that crossed mid-supply last before the node did. The trace ends at the chain's input. Each stage is placed in a .noise deck at its bias at the crossing, with the switching node held and sensed, the gates held and the inner node of a stack left free. The current at the crossing, I, must move the node the way it switches. Over the stage delay t_d from the trigger's crossing, a white current density S_w gives an edge variance of (S_w/2) t_d / I², and a slow current error with the density K/f gives K_x = (t_d/I)² K.

| Chain | Transient | Traced edge | Rate |
|---|---|---|---|
| reference buffer | the model bench's TDC deck, two reference edges 320 ps apart | rising ref_clk, back to ref_in | f_ref |
| divider | the model bench's divider deck at N = 20 from a 5.0 GHz input | the last rising div_clk, back to in | f_ref |
| div buffer | the DCO's kick transient, before the first kick | div, with the direction that ends the divider's trace | f_ref |
| clk buffer and outdrv | the DCO's kick transient, before the first kick | rising clk_out, back to the ring | f_osc |

## Results

The figures come from the model bench at each corner in the whole CI run of commit 30fc301 (clean clone, 8 cores). Every figure is the model bench's estimate at that corner.

| Figure | tt | ss | ff | ss_wire2 |
|---|---|---|---|---|
| jitter_dco_ps | 0.61 | 0.83 | 0.47 | 0.83 |
| jitter_tdc_ps | 0.67 | 0.92 | 0.51 | 1.14 |
| jitter_rounding_ps | 1.09 | 1.36 | 0.95 | 1.35 |
| jitter_reference_ps | 0.05 | 0.07 | 0.03 | 0.07 |
| jitter_divider_ps | 0.09 | 0.14 | 0.06 | 0.16 |
| jitter_output_ps | 0.02 | 0.04 | 0.02 | 0.04 |
| jitter_ps | 1.42 | 1.84 | 1.17 | 1.96 |
| dco_flicker_corner_mhz | 1.49 | 0.79 | 2.31 | 0.80 |
| dco_free_1mhz_dbc | -89.5 | -87.7 | -91.2 | -87.7 |
| trim_g, kp, ki | 0.554, 0.298, 0.00452 | 0.521, 0.316, 0.00479 | 0.654, 0.252, 0.00381 | 0.417, 0.396, 0.00600 |
| noise_cpu_s | 87 | 85 | 96 | 86 |

The estimate meets the specification's 5 ps and the 4 ps stretch at every corner, and the worst corner is ss_wire2 at 1.96 ps. These runs predate the sub-LSB bank and have no deterministic term. Fine-code rounding dominates everywhere, because one fine code drifts the output edge by a few ps a reference cycle and the loop passes that drift up to its bandwidth. The DCO and the TDC come next and are about equal, the TDC being largest at ss_wire2, where its LSB is widest.

### With the sub-LSB bank

The whole model bench at tt on commit 6d63eb5 (`python3 benches/model_bench.py --corner tt --out DIR`) gave the figures below, with the fitted sub-LSB unit of 0.1535 fine codes. ss, ff and ss_wire2 were run as block fits only, and their budgets were not run.

| Figure at tt | CI run of 30fc301 | run of 6d63eb5 |
|---|---|---|
| jitter_dco_ps | 0.61 | 0.61 |
| jitter_tdc_ps | 0.67 | 0.67 |
| jitter_rounding_ps | 1.09 | 0.26 |
| jitter_reference_ps, jitter_divider_ps, jitter_output_ps | 0.05, 0.09, 0.02 | 0.05, 0.09, 0.01 |
| jitter_noise_ps | 1.42 | 0.95 |
| jitter_deterministic_ps (fraction) | not measured | 1.65 (0.75) |
| jitter_ps | 1.42 | 1.91 |
| trim_g, kp, ki | 0.554, 0.298, 0.00452 | 0.554, 0.298, 0.00452 |
| noise_cpu_s | 87 | 82 |

The bank takes the rounding term from 1.09 to 0.26 ps, and the noise from 1.42 to 0.95 ps. The model's deterministic time error in lock is now the largest part of the figure. It comes from a slow limit cycle inside the TDC's zero code (the failure note on the TDC's dead zone), and the figure of 1.91 ps still meets the specification's 5 ps and the 4 ps stretch.

![Phase noise by source at tt](plots/phase_noise_tt.png)

The plot is made by `python3 benches/plot_phase_noise.py DIR/noise/noise_budget.txt --run "..."` from the budget file of that run at tt. The plot of the CI run of 30fc301 was replaced.

## Left out

These sources are not in the budget:

- the band switches that are on (see above), the gate noise of the fine bank's loads and of the buffers' inputs,
- the noise of the TDC's own delay line and flops, beyond its quantization,
- the reference source itself, supply noise, and the mismatch of the ring,
- the images of the sampled loop above half the reference rate.

The loop is linear in every noise term, so a limit cycle of the quantized loop is not among them. It is seen in the model's deterministic time error, which jitter_ps adds.

## Tests

tests/test_noise_budget.py holds the known-answer test of review finding R7: a white quantizer through a first-order loop against its closed form, both for the band and for a simulated loop with a real quantizer, tight enough that a factor of 2 in the LSB fails. The rounding term and the PI loop's transfer are checked against a time-domain simulation of the loop with one cycle of latency, the white ISF weighting against a simulated diffusion, the stage variance against simulated charge noise, and the integration against spectra with closed forms. tests/test_noise_isf.py recovers a known sensitivity and its phase from synthetic edges with kicks, catches a flipped charge sign and a swapped edge family, and refuses missing or unsteady edges. tests/test_noise_stages.py covers the netlist flattening, the stage trace, the noise cells and the sums of the bench, each with garbled or missing inputs that must fail.

## Fine-code rounding with error feedback

Before the sub-LSB bank, the PI filter carried the fine code's fraction from cycle to cycle by first-order error feedback on whole codes, and the rounding term was s²/12 an edge through (1 - z⁻¹)·P / (1 + L). The table above is of that filter, without the deterministic error. tests/test_noise_budget.py holds that transfer against a time-domain loop with the same feedback, within 5%, and the present term against a time-domain loop that rounds to a unit of 1/6.5 code after the quarter-unit dither and feeds the error back in second order, within 5%.
