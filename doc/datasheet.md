# Akita-forward datasheet

Akita-forward is an all-digital PLL for the forwarded clock of a die-to-die link. It multiplies a 250 MHz reference by an integer N from 16 to 24 and drives a 4.0 to 6.0 GHz clock onto a 200 fF clock lane. It is built in ASAP7 low-threshold FinFETs at 0.7 V ±5% and is specified from -40 to 125 °C. The analog blocks are transistor schematics on the kit's predictive models, and nothing analog is drawn. The logic is synthesisable SystemVerilog, placed and routed by the kit's stock OpenROAD flow.

A three-stage ring DCO with switched-capacitor coarse bands, a binary fine bank and a 4-bit sub-LSB bank, on a supply and a return of its own, is divided by an E-TSPC divide-by-4/5 prescaler and P and S swallow counters. A signed 16-stage delay-line TDC compares the divider edge with the reference edge, and the logic closes a PI loop at the reference rate. From reset the logic finds the band, presets the integrator, pulls in, measures its own loop gain and band step, sets its gains from them and locks, without software. In lock it hops the band as supply and temperature drift, so lock holds over the whole supply and temperature range.

## Block diagram

```
 ref_in ─► refbuf ─ ref_clk ─┬──────────────► tdc.stop        akita_top (SystemVerilog, ref_clk domain)
                             └─► retime.clk (falling edge)     ┌──────────────────────────────────┐
 tdc.therm[15:0], tdc.early ─► retime ─ word[16:0] ──────────► │ decode ─► PI filter ─► fine[6:0] │
                                                                │ band search, trim, lock detect   │
            ┌───────────────── band, fine, fine_sub, dco_en ◄── │ sequencer ─► band[4:0], p, s     │
            ▼                                                   │ registers ◄──► APB (bus_clk)     │
          dco ─ clk ─► outdrv ─► clk_out (clock lane, 200 fF)   └──────────────────────────────────┘
            └── div ─► presc45 (2/3 cell + TSPC ÷2) ─► swallow (P, S) ─ div_clk ─► tdc.start, logic
```

| Block | Function | Described in |
|---|---|---|
| refbuf | squares the reference from a 50 Ω source | Reference buffer, TDC and retiming flops (Reference buffer) |
| tdc | 16 delay stages, 16 sampling flops and an early arbiter, about 7 ps a stage at tt | Reference buffer, TDC and retiming flops (TDC) |
| retime | captures the TDC word on the falling edge of ref_clk | Reference buffer, TDC and retiming flops (Retiming flops) |
| dco | ring with 32 coarse bands, 128 fine codes and a 4-bit sub-LSB bank of about 0.15 of a fine code a unit, higher codes slower | DCO and output driver |
| outdrv | tapered driver of the clock lane | DCO and output driver |
| presc45, swallow | divide by N = 4P + S, P from 4 to 6, S from 0 to 3 | Feedback divider |
| akita_top | register block and loop logic | Logic |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_in | in | 1 | 250 MHz reference |
| clk_out | out | 1 | output clock to the clock lane |
| rst_n | in | 1 | asynchronous reset of the loop, active low |
| bus_clk | in | 1 | register bus clock, up to 250 MHz |
| bus_rst_n | in | 1 | asynchronous reset of the registers, active low |
| psel, penable, pwrite, paddr[5:0], pwdata[31:0] | in | | APB3 requests |
| prdata[31:0], pready, pslverr | out | | APB3 responses |
| locked | out | 1 | lock declared |
| lock_lost | out | 1 | sticky, set when lock is lost |
| vdd, vss | supply | | 0.665 to 0.735 V |
| vdd_dco | supply | | the DCO's own supply, 0.665 to 0.735 V (Supply and return of the DCO) |
| vss_dco | supply | | the DCO's own return, at vss (Supply and return of the DCO) |

The logic also brings out its state, codes and gains (state, error_code, band, fine, fine_sub, code, early, integrator, kp, ki, trim_g, band_step) for test, as listed in the logic's port table (Logic, Ports of akita_logic). Between the blocks, band[4:0], fine[6:0], fine_sub[3:0], dco_en, p[2:0] and s[1:0] run from the logic to the analog blocks, and word[16:0], ref_clk and div_clk from the analog blocks to the logic.

## Operating modes

| Mode | Set by | Behaviour |
|---|---|---|
| Calibrating lock | reset, CTRL = 0 | band search, integrator preset, pull-in, trim of g and H, then lock and band hops |
| Preset start | CTRL.BAND_OVR and INT_OVR, with BAND and INTEGRATOR | the loop starts at the given band and fine code, as the transistor benches start it; no band search, H measurement or hops |
| Fixed gains | CTRL.GAIN_OVR with GAINS | the trim is skipped and the loop tracks with the given Kp and Ki |
| Held | CTRL.HOLD | the loop is held in reset and the DCO stopped, so N can be changed |
| Error | a ratio that no band reaches, a failed trim, a band step out of range | the DCO stops and STATUS.error_code says why, until reset or HOLD |

Fractional division is not built. It stands in the pending list as later work.

## Registers

The register map, the bus's error responses and the clock-domain crossings are given in the logic's description (Logic, Register block). Every register is 32 bits at a word address from 0x00 to 0x24. An unmapped address, a write to a read-only register, and a ratio outside 16 to 24 get pslverr and change nothing.

| Address | Name | Contents |
|---|---|---|
| 0x00 | CTRL | HOLD, BAND_OVR, INT_OVR, GAIN_OVR |
| 0x04 | RATIO | N, and P and S read back |
| 0x08 | BAND | band preset |
| 0x0C | INTEGRATOR | integrator preset, UQ7.16 |
| 0x10 | GAINS | Kp and Ki presets |
| 0x14 | STATUS | state, locked, LOCK_LOST (write 1 to clear), error_code |
| 0x18 | CODES | band, fine, band step H, sub-LSB code |
| 0x1C | TRIM | trimmed g |
| 0x20 | GAINS_USED | Kp and Ki in use |
| 0x24 | ID | 0x414B4631 |

## From reset to lock

1. Release bus_rst_n and rst_n. With CTRL at its reset value the loop starts at once.
2. To change N, set CTRL.HOLD, write RATIO, clear HOLD. A refused write of RATIO leaves the old N.
3. The logic raises dco_en at band 16 and fine 64, waits 16 reference cycles, and searches the band in five steps of 68 cycles and two counts of 132 (2.4 µs).
4. It presets the integrator from the last two counts, pulls in on its extended phase detector, measures g from fine-code ramps and H from band steps, and sets Kp = 0.165/g and Ki = 0.0025/g.
5. STATUS.locked rises after 32 codes within ±2, 3.6 to 4.7 µs after reset in the logic bench.
6. Loss of lock (4 saturated cycles in a row or a cycle slip) sets LOCK_LOST, which stays set until software writes 1 to it, and the logic searches again.

The bring-up code in C does steps 2 to 5 with a bounded wait and returns an error code (Loop bring-up, Bring-up code).

## Supply and return of the DCO

The ring, its banks, the bias dividers of its far plates, its code drivers and its two output buffers sit on vdd_dco and vss_dco, a supply and a return of their own in the analog top, and every other block on vdd and vss. Every bench feeds vdd_dco from its own source at the corner's supply and vss_dco from its own 0 V source. The ring runs on vdd_dco less vss_dco, so bounce on vss_dco pushes it as ripple on vdd_dco does, with the opposite sign. The DCO's pushing at the band and code nearest 5.0 GHz is the slope of its frequency when vdd_dco alone, or vss_dco alone, moves by ±10 mV, with the codes and loads on the logic's vdd and vss. Ripple on either rail at 250 MHz, far outside the loop's bandwidth, frequency-modulates the output, so a peak ripple A gives tones of 20·log10(|K|·A / (2 · 250 MHz)) dBc at ±250 MHz for a pushing of K. The table gives the peak ripple on each rail that keeps that tone at -40 dBc. The two pushings are equal and opposite within 0.2% at every corner, so ripple common to both rails cancels, and the limit applies to the ripple of vdd_dco less vss_dco. A regulator for vdd_dco is later work, and a supply and return that meet the table are the user's.

| Figure | tt | ss | ff | ss_wire2 |
|---|---|---|---|---|
| pushing of vdd_dco at 5.0 GHz (MHz per mV, the DCO faster as vdd_dco rises) | 9.3440 | 9.4643 | 8.5045 | 9.4935 |
| peak ripple on vdd_dco at 250 MHz for a -40 dBc tone (mV) | 0.5351 | 0.5283 | 0.5879 | 0.5267 |
| pushing of vss_dco at 5.0 GHz (MHz per mV, the DCO slower as vss_dco rises) | -9.3445 | -9.4794 | -8.5080 | -9.4847 |
| peak ripple on vss_dco at 250 MHz for a -40 dBc tone (mV) | 0.5351 | 0.5275 | 0.5877 | 0.5272 |

The figures are dco_pushing_mhz_per_mv, ripple_for_40dbc_mv, dco_ground_pushing_mhz_per_mv and ground_ripple_for_40dbc_mv from the DCO part of the model bench alone (Bench.measure_dco in benches/model_bench.py, which ends in the pushing runs), run outside CI at each corner on the code of commit 80d6000, with 355 to 397 s of CPU a corner. The vdd_dco figures equal those of the whole .ci/run of commit 5e2b5be within 0.0005 MHz per mV.

## Results

Every row of the specification is in the table, at each corner at which it applies. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +15%), ff (0.735 V, -40 °C, passives -15%) and ss_wire2, the slow corner with every wire load doubled, which stands in for the analog layout. A margin is the distance inside the limit and is negative where the row is unmet. The least margin is taken over the corners at which the row applies, and the margin at ss_wire2 has its own column. Rows at tt alone are run once: the power row by the specification, and the logic, flow and bring-up rows because they have no transistor corner (the flow times its own slow and fast corners and gives the worse).

| Row | Limit | tt | ss | ff | ss_wire2 | Least margin | Margin at ss_wire2 | Source |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 4 GHz | 2.138 | 1.328 | 3.463 | 1.328 | 0.5374 | 2.672 | schematic |
| range_high | ≥ 6 GHz | 9.402 | 6.498 | 13.62 | 6.451 | 0.451 | 0.451 | schematic |
| band_overlap | ≥ 20 % | 52.83 | 37.89 | 66.02 | 37.56 | 17.56 | 17.56 | schematic |
| prescaler_div4_high | ≥ 7.8 GHz | 11 | 11 | 11 | 11 | 3.2 | 3.2 | schematic |
| prescaler_div5_high | ≥ 7.8 GHz | 11 | 11 | 11 | 11 | 3.2 | 3.2 | schematic |
| prescaler_div4_low | ≤ 3.5 GHz | 1.5 | 1.5 | 1.5 | 1.5 | 2 | 2 | schematic |
| prescaler_div5_low | ≤ 3.5 GHz | 1.5 | 1.5 | 1.5 | 1.5 | 2 | 2 | schematic |
| divide_ratio | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| prescaler_div4_power (stretch) | ≤ 0.6 | 0.7377 (unmet) | 0.7451 (unmet) | 0.734 (unmet) | 0.758 (unmet) | -0.158 | -0.158 | schematic |
| lock_typical | ≥ 1 | 1 |  |  |  | 0 |  | schematic |
| lock | ≥ 1 | 1 | 1 | 1 | 1 | 0 | 0 | schematic |
| reference_spur | ≤ -35 dBc | -63.96 | -78.44 | -71.64 | -64.2 | 28.96 | 29.2 | schematic |
| power | ≤ 28 mW | 2.348 |  |  |  | 25.65 |  | schematic |
| logic_power | ≤ 4 mW | 0.83 |  |  |  | 3.17 |  | layout of the logic |
| spur_any | ≤ -40 dBc | -59.53 | -60.43 | -50.32 | -52.89 | 10.32 | 12.89 | model |
| duty_low | ≥ 45 % | 47.95 | 47.07 | 48.49 | 47.09 | 2.074 | 2.086 | schematic |
| duty_high | ≤ 55 % | 51.3 | 50.89 | 51.57 | 50.94 | 3.426 | 4.065 | schematic |
| dco_stress | ≤ 0.81 V | 0.7413 | 0.7061 | 0.784 | 0.7059 | 0.026 | 0.1041 | schematic |
| divider_stress | ≤ 0.81 V | 0.8146 (unmet) | 0.7659 | 0.8699 (unmet) | 0.7332 | -0.0599 | 0.0768 | schematic |
| tdc_hysteresis | ≤ 0.1 LSB | not measured | not measured | not measured | not measured |  |  | schematic |
| lock_time | ≤ 5 us | 3.602 | 3.834 | 3.738 | 3.622 | 1.166 | 1.378 | model |
| bandwidth_low | ≥ 8 MHz | 9.42 | 9.498 | 10.15 | 9.2 | 1.2 | 1.2 | model |
| bandwidth_high | ≤ 12 MHz | 9.42 | 9.498 | 10.15 | 9.2 | 1.848 | 2.8 | model |
| peaking | ≤ 1.5 dB | 0.72 | 0.772 | 0.719 | 0.778 | 0.722 | 0.722 | model |
| jitter | ≤ 5 ps | 1.04 | 1.381 | 0.8086 | 1.563 | 3.437 | 3.437 | model |
| jitter_stretch (stretch) | ≤ 4 ps | 1.04 | 1.381 | 0.8086 | 1.563 | 2.437 | 2.437 | model |
| agree_phase_step | ≤ 20 % | 4.27 | 10.33 | 6.87 | 12.93 | 7.07 | 7.07 | model and schematic |
| agree_frequency_step | ≤ 20 % | 2.47 | 5.77 | 2.29 | 4.76 | 14.23 | 15.24 | model and schematic |
| logic_failures | ≤ 0 | 0 |  |  |  | 0 |  | model |
| logic_cases | ≥ 6 | 429 |  |  |  | 423 |  | model |
| logic_unknown_outputs | ≤ 0 | 0 |  |  |  | 0 |  | logic RTL |
| flow_violations | ≤ 0 | 0 |  |  |  | 0 |  | layout of the logic |
| flow_setup_slack | ≥ 0 ns | 0.1207 |  |  |  | 0.1207 |  | layout of the logic |
| flow_hold_slack | ≥ 0 ns | 0.0188 |  |  |  | 0.0188 |  | layout of the logic |
| bringup_failures | ≤ 0 | 0 |  |  |  | 0 |  | model |
| bringup_cases | ≥ 4 | 9 |  |  |  | 5 |  | model |
| dtc_range | ≥ 275 ps | not measured | not measured | not measured | not measured |  |  | schematic |
| frac_lock_typical | ≥ 1 | not measured |  |  |  |  |  | schematic |
| frac_lock_time | ≤ 5 us | not measured | not measured | not measured | not measured |  |  | model |
| frac_spur | ≤ -40 dBc | not measured | not measured | not measured | not measured |  |  | model |
| frac_jitter | ≤ 5 ps | not measured | not measured | not measured | not measured |  |  | model |

Every figure of the table comes from one run: the whole .ci/run of commit a2b0653 on a clean clone with an empty HOME on a machine of 8 cores (`python3 benches/margins.py build/signoff/akita/spec/values.csv --datasheet --run ...` made the table from its values). That run ended SIGNOFF FAIL, with divider_stress and the fractional mode's rows in the pending list and the tdc bench stopped by its time-out at ff, so tdc_hysteresis has no figure in the table. The same run's tdc bench read 0.0127, 0.0081 and 0.0249 LSB at tt, ss and ss_wire2, and `signoff sim signoff/akita.toml tdc --corner ff` on commit 0ec1733 read 0.0091 LSB at ff. The power row is the analog supply of the closed loop on transistors at tt, vdd and vdd_dco together, and logic_power the routed logic at the typical library.

The jitter is an estimate of the noise budget from simulated sensitivities and device noise, not the jitter of a noiseless run. The bandwidth, peaking and lock time come from the fitted block models with the product logic, and the agreement rows compare those models with the transistor loop.

### Unmet rows

| Row | Best figure | Status |
|---|---|---|
| divider_stress | 0.8146 V at tt, 0.8699 V at ff (limit 0.81) | met at ss and ss_wire2; dynamic nodes of the prescaler pushed past the rails by their clocks; three attempts recorded, the third (a static prescaler) met it but cut the divide-by-5 speed margin at ss_wire2 and tripled the bench's time, and was not merged (Feedback divider) |
| prescaler_div4_power (stretch) | 0.7340 at ff (limit 0.60) | the second flop of the 2/3 cell runs in both modes (Feedback divider, Results). A stretch row gates nothing |

Each unmet row except the stretch row stands in the pending list with its reason, so the release bars are not met yet.

## Plots

![DCO tuning at tt](plots/dco_tuning.png)

![Lock from reset, model at tt](plots/model_lock_tt.png)

![Phase noise by source at tt, estimate](plots/phase_noise_tt.png)

![Routed logic](plots/logic_layout.png)
