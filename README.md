Akita-forward
=============

Akita-forward is an all-digital PLL that generates the forwarded clock of a die-to-die link. It multiplies a 250 MHz reference by N = 16 to 24 to give 4.0 to 6.0 GHz, in ASAP7 low-threshold FinFETs at 0.7 V ±5% from -40 to 125 °C. A three-stage ring DCO with switched-capacitor bands, a binary fine bank and a 4-bit sub-LSB bank, on a supply and a return of its own (vdd_dco and vss_dco), is divided by an E-TSPC prescaler and swallow counters, compared with the reference by a signed 16-stage delay-line TDC, and steered by a PI filter at the reference rate. The divide-by-2/3 cell of the prescaler blocks its first flip-flop at the input while it divides by two, following "Design and Optimization of the Extended True Single-Phase Clock-Based Prescaler", Section IV.

```
 ref_in ─► refbuf ─ ref_clk ─┬──────────────► tdc.stop        logic (SystemVerilog, ref_clk domain)
                             └─► retime.clk (falling edge)     ┌──────────────────────────────────┐
 tdc.therm[15:0], tdc.early ─► retime ─ word[16:0] ──────────► │ decode ─► PI filter ─► fine[6:0] │
                                                                │ band search, trim, lock detect   │
            ┌───────────────── band, fine, fine_sub, dco_en ◄── │ sequencer ─► band[4:0], p, s     │
            ▼                                                   └──────────────────────────────────┘
          dco ─ clk ─► outdrv ─► clk_out (clock lane, 200 fF)           ▲ div_clk (edge counter)
            └── div ─► presc45 (2/3 cell + TSPC ÷2) ─► swallow (P, S) ─ div_clk ─► tdc.start
```

The logic is one synthesisable SystemVerilog top, akita_top, which holds an APB register block and the loop logic, akita_logic. From reset it starts the DCO, searches the band by counting divider edges against the reference, presets the integrator from the last two counts, pulls in on an extended phase detector, trims the loop gain from fine-code ramps (Kp = 0.165/g, Ki = 0.0025/g), measures the band step H in fine codes, and locks. In lock the filter's fraction below a fine code drives the sub-LSB bank through second-order error feedback with a one-bit dither, and the filter takes the TDC code plus half a code, so the loop rests on a threshold instead of drifting inside the zero code. It also detects loss of lock (4 saturated cycles in a row or a cycle slip) with a sticky bit and a restart, and hops the band by the band step of that very transition when fine comes within 16 codes of an end, so lock holds over the whole supply and temperature range. The register block holds the ratio, the band, integrator and gain presets, status and the sticky loss-of-lock bit, and every bench presets the loop through it, as bring-up would. C bring-up code, bound through DPI into Verilator, programs N and waits for lock against the model. Every analog block also has a real-number SystemVerilog model, fitted to its own transistor runs at each corner by the model bench, and the logic bench closes the loop around these models.

The logic goes through the kit's stock OpenROAD flow by one script (flow/), and the datasheet (doc/datasheet.md) gathers the ports, registers, operation and every row's figures. A second configuration, signoff/akita_slow_cold.toml, holds the DCO's band overlap and band step at slow process and -40 °C, a crossing of the specification's ranges at which the fine bank was resized (doc/crossings.md). benches/margins.py turns the values of a whole sign-off run into a table of every row's margin at ss_wire2 beside ss.

Results
-------

### Run of commit a2b0653

The whole `.ci/run` of commit a2b0653 on a clean clone (empty HOME, shared/ beside it, 8 cores, with two closed-loop transistor runs of the loop page outside CI on two further threads the whole time) ended SIGNOFF FAIL, exit code 1, in 5,353 s. Its spec check took 4,883 s and passed 32 of its 39 items. Six of the seven that failed are in the pending list: divider_stress, missed at tt (0.8146 V) and ff (0.8699 V), and the five rows of the fractional mode, not built. The seventh is tdc_hysteresis, whose tdc bench at ff was stopped by its 35-minute time-out with 10 of its 11 staircase runs made; the bench read 0.0127, 0.0081 and 0.0249 LSB at tt, ss and ss_wire2 in the same run, and it now has 70 minutes (commit after a2b0653). `signoff sim signoff/akita.toml tdc --corner ff` on commit 0ec1733, alone on the machine, then met the row at 0.0091 LSB in 1,197 s of wall time. Every other row was met at every corner, among them agree_phase_step (4.27 to 12.93%), agree_frequency_step (2.29 to 5.77%), spur_any from the 16,384-cycle record (-50.32 dBc at worst, at ff), the jitter (0.81 to 1.56 ps) and the flow's rows. The faults were all caught, and the slow and cold configuration gave SIGNOFF PASS beside it.

The transistor figures are from the schematic: the leaf cells' xschem netlists with junction areas and the estimated wire loads, simulated in ngspice 45 with the kit's BSIM-CMG models at the four corners of the locked limits (tt 0.70 V 25 °C; ss 0.665 V 125 °C, passives +15%; ff 0.735 V -40 °C, passives -15%; ss_wire2, ss with every wire load doubled). The model figures come from the block models fitted in the same bench run at that corner. The jitter is an estimate of the noise budget (ISF kicks, .noise densities, TDC quantization and fine-code rounding through the trimmed closed loop), not a transient measurement. The table was made by `python3 benches/margins.py build/signoff/akita/spec/values.csv --datasheet --run ...` from that run's values. A margin is the distance inside the limit and is negative where the row is unmet.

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

The power row is the analog supply of the closed loop on transistors at tt, the sum of vdd and the DCO's own vdd_dco. logic_power is the routed logic at the typical library from the flow bench's own run.

### Margins with doubled wire loads

The table below was made by `python3 benches/margins.py build/signoff/akita/spec/values.csv --run ...` from the values of the same run.

Figures of the whole .ci/run of commit a2b0653. A margin is the distance inside the limit; * marks a margin at ss_wire2 under half the margin at ss.

| Row | Limit | ss | Margin at ss | ss_wire2 | Margin at ss_wire2 | |
|---|---|---|---|---|---|---|
| range_low | at most 4 GHz | 1.328 | 2.672 | 1.328 | 2.672 |  |
| range_high | at least 6 GHz | 6.498 | 0.4978 | 6.451 | 0.451 |  |
| band_overlap | at least 20 % | 37.89 | 17.89 | 37.56 | 17.56 |  |
| prescaler_div4_high | at least 7.8 GHz | 11 | 3.2 | 11 | 3.2 |  |
| prescaler_div5_high | at least 7.8 GHz | 11 | 3.2 | 11 | 3.2 |  |
| prescaler_div4_low | at most 3.5 GHz | 1.5 | 2 | 1.5 | 2 |  |
| prescaler_div5_low | at most 3.5 GHz | 1.5 | 2 | 1.5 | 2 |  |
| divide_ratio | at most 0 | 0 | 0 | 0 | 0 |  |
| prescaler_div4_power (stretch) | at most 0.6 | 0.7451 | -0.1451 | 0.758 | -0.158 |  |
| lock | at least 1 | 1 | 0 | 1 | 0 |  |
| reference_spur | at most -35 dBc | -78.44 | 43.44 | -64.2 | 29.2 |  |
| spur_any | at most -40 dBc | -60.43 | 20.43 | -52.89 | 12.89 |  |
| duty_low | at least 45 % | 47.07 | 2.074 | 47.09 | 2.086 |  |
| duty_high | at most 55 % | 50.89 | 4.108 | 50.94 | 4.065 |  |
| dco_stress | at most 0.81 V | 0.7061 | 0.1039 | 0.7059 | 0.1041 |  |
| divider_stress | at most 0.81 V | 0.7659 | 0.0441 | 0.7332 | 0.0768 |  |
| lock_time | at most 5 us | 3.834 | 1.166 | 3.622 | 1.378 |  |
| bandwidth_low | at least 8 MHz | 9.498 | 1.498 | 9.2 | 1.2 |  |
| bandwidth_high | at most 12 MHz | 9.498 | 2.502 | 9.2 | 2.8 |  |
| peaking | at most 1.5 dB | 0.772 | 0.728 | 0.778 | 0.722 |  |
| jitter | at most 5 ps | 1.381 | 3.619 | 1.563 | 3.437 |  |
| jitter_stretch (stretch) | at most 4 ps | 1.381 | 2.619 | 1.563 | 2.437 |  |
| agree_phase_step | at most 20 % | 10.33 | 9.67 | 12.93 | 7.07 |  |
| agree_frequency_step | at most 20 % | 5.77 | 14.23 | 4.76 | 15.24 |  |

Not measured at both corners: lock_typical, power, logic_power, logic_failures, logic_cases, logic_unknown_outputs, flow_violations, flow_setup_slack, flow_hold_slack, bringup_failures, bringup_cases, dtc_range, frac_lock_typical, frac_lock_time, frac_spur, frac_jitter.

### Time

Times of the whole `.ci/run` of commit a2b0653 on 8 cores, with two loop bench runs of 280 cycles outside CI on two more threads throughout, read from the benches' own printouts (bench_wall_s, bench_cpu_s and the model bench's parts), the times of the run folders and the CPU line that .ci/run prints. CPU times under that load read high: the TDC fit's staircases at tt took 663 s of CPU alone and 951 to 1,241 s in the model and agree benches of this run.

| Step | Wall time (s) | Notes |
|---|---|---|
| make all and the short tests | about 200 | 1,078 tests in 160 s |
| spec check | 4,883 | the agree benches started about 45 minutes in, after their model benches |
| loop, each corner | 1,621 to 2,242 | 1,148 to 1,669 s of CPU |
| model, each corner | about 1,320 to 1,740 | block fit 1,213 to 1,599 s of CPU (the TDC's staircases 883 to 1,231 s), model run 53 to 57 s, spur record 70 to 78 s, noise budget 91 to 99 s |
| agree, each corner | 1,466 to 2,126 | 2,675 to 3,791 s of CPU |
| tdc, each corner | 1,102 to 1,403 at tt, ss and ss_wire2 | 663 to 740 s of CPU; stopped at 35 minutes at ff |
| duty, each corner | 522 to 555 | 404 to 426 s of CPU |
| faults | 290 | all five caught |
| whole .ci/run | 5,353 | 89 minutes, SIGNOFF FAIL on the tdc bench's time-out at ff, exit code 1; 33,930 s of CPU in the sign-off runs and 34,818 s in all, as .ci/run printed them |

The sign-off runs' 33,930 s of CPU on 8 cores are 71 minutes, so the 75 minutes aimed at needs the runs packed with no idle core and the records outside CI stopped. The run was not repeated on an unloaded machine.

Since commit c971f2f `make test` runs the short tests side by side, one pytest-xdist worker a core (`TEST_JOBS` sets another count). On this machine, shared with other jobs at a load of 5 to 8 on its 8 cores, `python3 -m pytest -q -p no:xdist tests` took 537 s for 607 tests at commit ea97233, and `python3 -m pytest -q -n 2 --dist worksteal tests` took 229 s for 623 tests at commit a0107b0. One worker a core was not timed here.

Rows not met, and parts not built, are listed in signoff/pending with their reasons.

Getting started
---------------

The project needs the machine's EDA tools on PATH (ngspice with its XSPICE code models and the Icarus bridge for d_cosim, xschem, Icarus Verilog, Verilator), the ASAP7 kit under $PDK_ROOT, and `signoff`, the project's sign-off command, which is installed on the machine and not part of this repository. On a fresh machine:

```
python3 -m pip install -r requirements.txt
make all
```

The closed loop at the typical corner, with every analog block as transistors:

```
make loop-tt
```

The short tests, which `.ci/run` also runs before the whole sign-off:

```
make test
```

`make signoff` runs `signoff run signoff/akita.toml` over every corner. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Layout of the repository
------------------------

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and symbols, SPICE levels above them (tdc, retime, swallow, divider, analog_top) |
| rtl/ | SystemVerilog logic, one product top (akita_top: register block akita_regs and loop akita_logic) |
| sw/ | C bring-up code |
| flow/ | OpenROAD flow script and constraints of the logic |
| model/ | real-number SystemVerilog models of the analog blocks and the model top |
| benches/ | ngspice decks and the scripts of command benches (dco, divider, tdc, loop, duty, model, agree, logic, bringup, flow), the short benches of four faults (retime_check, cts_hold_check, dco_stress_check, divider_ratio_check), the ngspice runs and corner headers that they share (spice.py), the d_cosim shim, measurements |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | short tests; tests/cases holds the committed model fits, tests/faults the planted bugs, tests/fixtures reports of earlier flow runs, tests/behavioural the loop closed on behavioural blocks |
| mk/ | make fragments of the logic, the models and the benches |
| doc/ | datasheet, design review table, design notes, failure notes, plots |
