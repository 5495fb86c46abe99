Akita-forward
=============

Akita-forward is an all-digital PLL that generates the forwarded clock of a die-to-die link. It multiplies a 250 MHz reference by N = 16 to 24 to give 4.0 to 6.0 GHz, in ASAP7 low-threshold FinFETs at 0.7 V ±5% from -40 to 125 °C. A three-stage ring DCO with switched-capacitor bands, a binary fine bank and a 4-bit sub-LSB bank, on a supply port of its own, is divided by an E-TSPC prescaler and swallow counters, compared with the reference by a signed 16-stage delay-line TDC, and steered by a PI filter at the reference rate. The divide-by-2/3 cell of the prescaler blocks its first flip-flop at the input while it divides by two, following "Design and Optimization of the Extended True Single-Phase Clock-Based Prescaler", Section IV.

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

### Run of commit 5e2b5be

The whole `.ci/run` of commit 5e2b5be on a clean clone (empty HOME, shared/ beside it, 8 cores, with one transistor loop run outside CI and, from its 85th minute, a few flow and simulation runs beside it) was not green (SIGNOFF FAIL, exit code 1, 6,947 s). Its spec check took 5,028 s and passed 27 of its 38 items. agree_phase_step missed at ff (22.14% against 20, met at the other corners), the flow bench did not finish within its 75 minutes, so flow_violations, flow_setup_slack, flow_hold_slack and logic_power gave no figure (failure note on the bank's setup path), divider_stress missed at tt and ff (pending), and the five rows of the fractional mode are not built (pending). The first two were not in the pending list of that commit, and stand there now. Every other row, among them spur_any, dco_stress, the duty rows, lock at every corner and the jitter, was met.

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
| reference_spur | ≤ -35 dBc | -59.3 | -61.66 | -80.49 | -58.42 | 23.42 | 23.42 | schematic |
| power | ≤ 28 mW | 2.347 |  |  |  | 25.65 |  | schematic |
| logic_power | ≤ 4 mW | not measured |  |  |  |  |  | layout of the logic |
| spur_any | ≤ -40 dBc | -50.1 | -45.21 | -55.91 | -47.53 | 5.21 | 7.53 | model |
| duty_low | ≥ 45 % | 47.95 | 47.07 | 48.49 | 47.09 | 2.074 | 2.086 | schematic |
| duty_high | ≤ 55 % | 51.3 | 50.89 | 51.57 | 50.94 | 3.426 | 4.065 | schematic |
| dco_stress | ≤ 0.81 V | 0.7413 | 0.7061 | 0.784 | 0.7059 | 0.026 | 0.1041 | schematic |
| divider_stress | ≤ 0.81 V | 0.8146 (unmet) | 0.7659 | 0.8699 (unmet) | 0.7332 | -0.0599 | 0.0768 | schematic |
| lock_time | ≤ 5 us | 3.622 | 3.81 | 3.738 | 3.618 | 1.19 | 1.382 | model |
| bandwidth_low | ≥ 8 MHz | 10.09 | 10.53 | 9.39 | 9.436 | 1.39 | 1.436 | model |
| bandwidth_high | ≤ 12 MHz | 10.09 | 10.53 | 9.39 | 9.436 | 1.475 | 2.564 | model |
| peaking | ≤ 1.5 dB | 0.742 | 0.68 | 0.837 | 0.908 | 0.592 | 0.592 | model |
| jitter | ≤ 5 ps | 1.036 | 1.411 | 0.7956 | 1.626 | 3.374 | 3.374 | model |
| jitter_stretch (stretch) | ≤ 4 ps | 1.036 | 1.411 | 0.7956 | 1.626 | 2.374 | 2.374 | model |
| agree_phase_step | ≤ 20 % | 9.32 | 7.51 | 22.14 (unmet) | 13.44 | -2.14 | 6.56 | model and schematic |
| agree_frequency_step | ≤ 20 % | 4.81 | 7.78 | 9.42 | 15 | 5 | 5 | model and schematic |
| logic_failures | ≤ 0 | 0 |  |  |  | 0 |  | model |
| logic_cases | ≥ 6 | 428 |  |  |  | 422 |  | model |
| logic_unknown_outputs | ≤ 0 | 0 |  |  |  | 0 |  | logic RTL |
| flow_violations | ≤ 0 | not measured |  |  |  |  |  | layout of the logic |
| flow_setup_slack | ≥ 0 ns | not measured |  |  |  |  |  | layout of the logic |
| flow_hold_slack | ≥ 0 ns | not measured |  |  |  |  |  | layout of the logic |
| bringup_failures | ≤ 0 | 0 |  |  |  | 0 |  | model |
| bringup_cases | ≥ 4 | 9 |  |  |  | 5 |  | model |
| dtc_range | ≥ 275 ps | not measured | not measured | not measured | not measured |  |  | schematic |
| frac_lock_typical | ≥ 1 | not measured |  |  |  |  |  | schematic |
| frac_lock_time | ≤ 5 us | not measured | not measured | not measured | not measured |  |  | model |
| frac_spur | ≤ -40 dBc | not measured | not measured | not measured | not measured |  |  | model |
| frac_jitter | ≤ 5 ps | not measured | not measured | not measured | not measured |  |  | model |

The power row is the analog supply of the closed loop on transistors at tt, the sum of vdd and the DCO's own vdd_dco. The flow bench gave no logic power in this run.

### Margins with doubled wire loads

The table below was made by `python3 benches/margins.py build/signoff/akita/spec/values.csv --run ...` from the values of the same run.

Figures of the whole .ci/run of commit 5e2b5be. A margin is the distance inside the limit; * marks a margin at ss_wire2 under half the margin at ss.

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
| reference_spur | at most -35 dBc | -61.66 | 26.66 | -58.42 | 23.42 |  |
| spur_any | at most -40 dBc | -45.21 | 5.21 | -47.53 | 7.53 |  |
| duty_low | at least 45 % | 47.07 | 2.074 | 47.09 | 2.086 |  |
| duty_high | at most 55 % | 50.89 | 4.108 | 50.94 | 4.065 |  |
| dco_stress | at most 0.81 V | 0.7061 | 0.1039 | 0.7059 | 0.1041 |  |
| divider_stress | at most 0.81 V | 0.7659 | 0.0441 | 0.7332 | 0.0768 |  |
| lock_time | at most 5 us | 3.81 | 1.19 | 3.618 | 1.382 |  |
| bandwidth_low | at least 8 MHz | 10.53 | 2.525 | 9.436 | 1.436 |  |
| bandwidth_high | at most 12 MHz | 10.53 | 1.475 | 9.436 | 2.564 |  |
| peaking | at most 1.5 dB | 0.68 | 0.82 | 0.908 | 0.592 |  |
| jitter | at most 5 ps | 1.411 | 3.589 | 1.626 | 3.374 |  |
| jitter_stretch (stretch) | at most 4 ps | 1.411 | 2.589 | 1.626 | 2.374 |  |
| agree_phase_step | at most 20 % | 7.51 | 12.49 | 13.44 | 6.56 |  |
| agree_frequency_step | at most 20 % | 7.78 | 12.22 | 15 | 5 | * |

Not measured at both corners: lock_typical, power, logic_power, logic_failures, logic_cases, logic_unknown_outputs, flow_violations, flow_setup_slack, flow_hold_slack, bringup_failures, bringup_cases, dtc_range, frac_lock_typical, frac_lock_time, frac_spur, frac_jitter.

### Time

Times of the whole `.ci/run` of commit 5e2b5be on 8 cores, read from the benches' own printouts (bench_wall_s and the model bench's parts), the start times of the benches' processes, and the run folders. A transistor loop run outside CI used one core throughout, and from the 85th minute of the spec check a few flow and simulation runs shared the machine.

| Step | Wall time (s) | Notes |
|---|---|---|
| make all and the short tests | about 180 | 943 tests in 158 s |
| spec check | 5,028 | signoff started dco and divider, then the loop benches (4 minutes in), the flow and the model benches (9 minutes), the duty benches (28 minutes) and the agree benches (45 minutes in) |
| loop, each corner | 1,723 to 2,883 | one thread |
| model, each corner | not printed as a whole | block fit 969 to 1,136 s of CPU on two threads, model run 76 to 135 s, spur runs 13 to 15 s of CPU, noise budget 126 to 261 s |
| agree, each corner | 1,889 to 2,689 | 3,204 to 4,327 s of CPU; the one at ff ended the spec check |
| duty, each corner | 520 to 943 | 24 seeds at 1 ps steps |
| faults | 1,745 | all five caught, the new dco-stress-check among them; the flow's CTS check ran the same long setup repair |
| whole .ci/run | 6,947 | 116 minutes, SIGNOFF FAIL, exit code 1; the slow and cold configuration gave SIGNOFF PASS |
| flow | stopped at 4,500 | the bench's 75 minutes ran out in global and detailed routing after a setup repair of 1,183 s after CTS (failure note on the bank's setup path) |

The critical path was the agree bench at ff, which started 45 minutes into the spec check because the eight slots were held by the loop, model and flow benches. The run is far over the 80 minutes of the issue, and the faults' flow check ran its CTS with the same long setup repair. The time is not won back.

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
