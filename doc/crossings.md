# Corner crossings

The sign-off corners pair slow transistors with a hot die, low supply and large passives (ss), and fast transistors with a cold die, high supply and small passives (ff). The specification's ranges of process, supply, temperature and passives also allow the crossings below. Each analog block's shortest bench was run once at each of them, outside CI.

| Corner | Process | vdd (V) | Temperature (°C) | cscale, rscale | wscale |
|---|---|---|---|---|---|
| slow_cold | ss | 0.665 | -40 | 1.15 | 1.0 |
| fast_hot_low | ff | 0.665 | 125 | 0.85 | 1.0 |
| ss_passives_low | ss | 0.665 | 125 | 0.85 | 1.0 |
| ff_passives_high | ff | 0.735 | -40 | 1.15 | 1.0 |

## Runs

The corners are defined in benches/crossings/crossings.toml, which includes signoff/akita.toml and adds them. CI runs only the configurations in signoff/, so it never runs these corners. Every run was made from a copy of the project at commit 6dc099a with

    signoff sim benches/crossings/crossings.toml BENCH --corner CORNER

one bench and one corner at a time, at most two runs at once, one ngspice thread each. The configuration sets patience = 3 because signoff's time-outs are wall time. The first DCO run at ss_passives_low was stopped by the 7-minute time-out after 283 s of CPU on a loaded machine, and the run was repeated with the longer time-out.

The divider and the TDC contain no designed resistor or capacitor, only wire loads scaled by wscale. Their figures at ss_passives_low are therefore those of ss, and at ff_passives_high those of ff, to the last printed digit (the divider bench of the CI run of commit 991340e, and the TDC table of "Reference buffer, TDC and retiming flops", Operation and timing). For those two blocks only slow_cold and fast_hot_low are new operating points.

CPU time is that of the whole signoff sim command, children included. The TDC figures on this page are of the earlier tdc_flop and the earlier deck bench, and the tdc bench of staircases was not run at these corners on the redesigned flop.

| Bench | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| dco, CPU (s) | 282 | 274 | 278 | 286 |
| divider, CPU (s) | 198 | 214 | 180 | 289 |
| tdc, CPU (s) | 188 | 205 | 191 | 215 |
| duty, CPU (s) | 259 | 211 | 237 | 198 |

## DCO

| Figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high | Row |
|---|---|---|---|---|---|
| fmin_ghz (band 31, fine 127) | 1.509 | 2.756 | 1.747 | 2.727 | range_low, at most 4.0 |
| fmax_ghz (band 0, fine 0) | 7.410 | 11.18 | 7.502 | 12.70 | range_high, at least 6.0 |
| overlap_pct | **13.7** | 63.1 | 46.3 | 48.4 | band_overlap, at least 20 |
| band_5ghz | 4 | 13 | 4 | 13 | |
| lsb_mhz | 3.60 | 4.68 | 5.37 | 3.65 | |
| band_step_codes | **95.3** | 40.3 | 57.5 | 58.3 | at most 95 for a band hop |
| fine_dnl_lsb | 0.25 | 0.25 | 0.25 | 0.20 | |
| power_mw | 1.07 | 1.77 | 1.01 | 2.49 | |
| lane_duty_pct | 49.9 | 49.3 | 49.1 | 50.1 | |

With the DCO as it was then, band_overlap was missed at slow_cold, the only row missed at a crossing, and the band step at the band nearest 5.0 GHz was beyond the 95 fine codes that the band hop of the logic allows (fine within 16 codes of an end moves by H the other way). Both were mended in the DCO, as described under Band overlap at slow and cold.

### Revised DCO

The dco bench was run again at every crossing on the revised DCO (sub-LSB bank, far plates at mid-supply, wider clk tap with a dummy load on ring3), on the schematic of commit 82b743e. The slow_cold column is the run of the slow and cold configuration, `signoff sim signoff/akita_slow_cold.toml dco --corner slow_cold`, whose corner has the same process, supply, temperature and passives as slow_cold here. The other three are `signoff sim benches/crossings/crossings.toml dco --corner CORNER`. Every row holds at every crossing, and the least overlap at slow_cold stays at 26.6%.

| Figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high | Row |
|---|---|---|---|---|---|
| fmin_ghz (band 31, fine 127) | 1.498 | 2.705 | 1.723 | 2.692 | range_low, at most 4.0 |
| fmax_ghz (band 0, fine 0) | 7.247 | 10.75 | 7.238 | 12.37 | range_high, at least 6.0 |
| overlap_pct | 26.6 | 68.0 | 54.4 | 55.4 | band_overlap, at least 20 |
| band_5ghz | 3 | 12 | 4 | 13 | |
| lsb_mhz | 4.74 | 5.68 | 5.95 | 4.18 | |
| band_step_codes | 79.6 | 33.8 | 48.5 | 49.1 | at most 95 for a band hop |
| fine_dnl_lsb | 0.19 | 0.26 | 0.27 | 0.32 | |
| sub_unit_lsb | 0.1535 | 0.1531 | 0.1539 | 0.1546 | |
| sub_dnl_lsb (units) | 0.015 | 0.102 | 0.011 | 0.053 | |
| power_mw | 1.14 | 1.73 | 1.13 | 2.45 | |
| lane_duty_pct | 49.8 | 49.3 | 49.1 | 50.1 | |
| CPU of the command (s) | 420 | 363 | 387 | 369 | |

The runs shared the machine with other runs, so their CPU is higher than that of the first table. The divider and TDC benches were not run again at the crossings for this revision, and the duty bench was (Duty cycle, Revised DCO).

The dco bench was run once more at the four crossings on commit 9e56fc2 with `signoff sim benches/crossings/crossings.toml dco --corner CORNER`, all four at once beside the duty runs below. range_low, range_high and band_overlap gave the figures of the table above to its printed digits, and dco_stress read 0.7056 V (slow_cold), 0.7003 V (fast_hot_low), 0.6983 V (ss_passives_low) and 0.7848 V (ff_passives_high), each within the row's 0.81 V. The command took 414 to 483 s of CPU.

## Divider

| Figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high | Row |
|---|---|---|---|---|---|
| div4_fmax_ghz, div5_fmax_ghz | 11 | 11 | 11 | 11 | prescaler_div4_high, prescaler_div5_high, at least 7.8 |
| div4_fmin_ghz, div5_fmin_ghz | 1.5 | 1.5 | 1.5 | 1.5 | prescaler_div4_low, prescaler_div5_low, at most 3.5 |
| ratio_errors | 0 | 0 | 0 | 0 | divide_ratio, 0 |
| div4_power_ratio | 0.743 | 0.736 | 0.746 | 0.735 | prescaler_div4_power, at most 0.60 (stretch) |
| div4_power_uw | 13.03 | 17.51 | 11.70 | 26.15 | |
| div_clk_high_ps | 805.0 | 803.6 | 807.1 | 802.4 | |
| div_clk_delay_ps, N = 24 to 16 | 160.5 to 203.7 | 148.9 to 190.2 | 172.2 to 214.1 | 137.4 to 175.0 | |

Every prescaler grid point from 1.5 to 11.0 GHz passes at every crossing, so the figures are the ends of the grid. The stretch row on the power ratio is missed here as at every sign-off corner. At fast_hot_low the divider runs close to tt (div4_power_uw 17.26 and delays of 149.9 to 191.5 ps at tt). At slow_cold it is faster than at ss, which is hot, so the slow corner of the sign-off set stays the slowest case of the divider.

## TDC

The TDC has no row of its own. Its figures are held to the TDC LSB of 5 to 12 ps over corners in "Akita-forward architecture", Budgets, and to the codes and words that a working TDC gives.

| Figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high | Expected |
|---|---|---|---|---|---|
| lsb_ps | 8.00 | 6.53 | 9.33 | 5.20 | 5 to 12 |
| zero_offset_ps | 9.15 | 7.91 | 13.8 | 6.72 | |
| zero_offset_input_ps | -4.01 | -4.02 | -2.01 | -2.02 | |
| monotonic, missing_codes | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| early_flip_ps, early_changes | -0.85, 1 | -2.09, 1 | -0.20, 1 | -1.28, 1 | |
| refbuf_delay_ps | 29.5 | 24.3 | 31.7 | 20.0 | |
| retime_errors, retime_late_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| retime_setup_ps, retime_hold_ps | 1895, 2033 | 1915, 2027 | 1878, 2039 | 1933, 2021 | |

The TDC works at every crossing, and its LSB stays between the ff and ss values.

## Duty cycle

The duty bench (benches/duty_bench.py, 24 seeds of threshold mismatch, untrimmed, at 5.0 GHz) was run after the other benches, with the same corners, from a configuration that includes signoff/akita.toml and signoff/parts/duty.toml. The bench was run from the working tree over commit 6dc099a, before its first commit, so a later change to it is not covered here.

| Figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high | Row |
|---|---|---|---|---|---|
| duty_low_pct | 46.65 | 45.82 | 45.18 | 46.90 | duty_low, at least 45 |
| duty_high_pct | 53.29 | 52.94 | 52.67 | 52.94 | duty_high, at most 55 |
| duty_mean_pct | 49.97 | 49.38 | 48.93 | 49.92 | |
| duty_sigma_pct | 1.11 | 1.19 | 1.25 | 1.01 | |
| preset band, fine | 4, 25 | 13, 52 | 4, 86 | 13, 82 | |

Both rows are met. At ss_passives_low duty_low is 0.18% above its limit, the thinnest margin of any row at the crossings.

### Revised DCO

The duty bench was run again on the revised DCO (clk tap at 20/16 fins with a dummy load on ring3) and the revised bench (24 seeds at 1 ps steps, with the bound's standard error), on commit 9e56fc2 with `signoff sim benches/crossings/crossings.toml duty --corner CORNER`, the four crossings at once beside the dco runs above.

| Figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high | Row |
|---|---|---|---|---|---|
| duty_low_pct | 47.79 | 47.49 | 47.14 | 48.53 | duty_low, at least 45 |
| duty_high_pct | 51.24 | 51.15 | 51.01 | 51.64 | duty_high, at most 55 |
| duty_mean_pct | 49.51 | 49.32 | 49.08 | 50.08 | |
| duty_sigma_pct | 0.575 | 0.610 | 0.645 | 0.519 | |
| seeds, bound_se_pct | 24, 0.280 | 24, 0.297 | 24, 0.314 | 24, 0.253 | |
| preset band, fine | 3, 89 | 12, 65 | 4, 53 | 13, 57 | |
| CPU of the command (s) | 489 | 457 | 465 | 481 | |

Both rows are met at every crossing, the thinnest at ss_passives_low with 2.14 points above duty_low, against 0.18 before the revision, and the bound's standard error stays under a third of every margin.

## Band overlap at slow and cold

At slow_cold every pair of adjacent bands overlaps by 13.7% (bands 28 and 29) to 17.7% of a band's fine span, against 26.9 to 31.1% at ss. The coarse step hardly changes between the two corners, while the fine span shrinks. At band 0 the fine bank spans 12.3% of the band's frequency at slow_cold and 14.4% at ss, and the step from band 0 to band 1 is 10.2% and 9.9%.

The coarse bank is made of designed capacitors, whose step follows cscale and not temperature. A fine load is a pfet whose channel forms only while the ring node is below vdd less its threshold, and the threshold is highest at ss and -40 °C. In a DC sweep of one 1-fin pmos_lvt at ss with 50 mV across it, 100 nA flows at a gate drive of 245 mV at -40 °C and of 132 mV at 125 °C. At 0.665 V the loads then hold a channel over a smaller part of the swing, so each fine code loads the ring less. The failure note on the fine load sizing describes the same effect, and the loads were sized at ss, which is hot.

The fine bank was then made 18% stronger, 6.5 fins per code (fine k of 13 × 2^(k-1) fins), and the fixed ring load cut from 27 to 24.5 fF to keep the range (the failure note on the band overlap at slow and cold). With that DCO the dco bench at slow_cold gives an overlap of 26.6% and a band step of 80.7 codes at the band nearest 5.0 GHz, and at fast_hot_low 67.8% and 33.9 codes, from one `signoff sim` run each of a copy with the new schematic. The tables above are of the DCO before the mend. The dco bench was not rerun at ss_passives_low or ff_passives_high, and the divider, TDC and duty benches, which the mend does not touch except for the duty bench's DCO, were not rerun at the crossings.

## Not run

- The model, loop and agree benches, which are not short, were not run at the crossings.
- No crossing was run with wscale = 2, and no tt crossing was run.
- Each bench was run once at each crossing, at seed 1, and the duty bench with its own 24 seeds.
