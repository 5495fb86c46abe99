Akita-forward
=============

Akita-forward is an all-digital PLL that generates the forwarded clock of a die-to-die link. It multiplies a 250 MHz reference by N = 16 to 24 to give 4.0 to 6.0 GHz, in ASAP7 low-threshold FinFETs at 0.7 V ±5% from -40 to 125 °C. A three-stage ring DCO with switched-capacitor bands is divided by an E-TSPC prescaler and swallow counters, compared with the reference by a signed 16-stage delay-line TDC, and steered by a PI filter at the reference rate. The divide-by-2/3 cell of the prescaler blocks its first flip-flop at the input while it divides by two, following "Design and Optimization of the Extended True Single-Phase Clock-Based Prescaler", Section IV.

```
 ref_in ─► refbuf ─ ref_clk ─┬──────────────► tdc.stop        logic (SystemVerilog, ref_clk domain)
                             └─► retime.clk (falling edge)     ┌──────────────────────────────────┐
 tdc.therm[15:0], tdc.early ─► retime ─ word[16:0] ──────────► │ decode ─► PI filter ─► fine[6:0] │
                                                                │ band search, trim, lock detect   │
            ┌───────────────── band[4:0], fine[6:0], dco_en ◄── │ sequencer ─► band[4:0], p, s     │
            ▼                                                   └──────────────────────────────────┘
          dco ─ clk ─► outdrv ─► clk_out (clock lane, 200 fF)           ▲ div_clk (edge counter)
            └── div ─► presc45 (2/3 cell + TSPC ÷2) ─► swallow (P, S) ─ div_clk ─► tdc.start
```

The logic is one synthesisable SystemVerilog top, akita_top, which holds an APB register block and the loop logic, akita_logic. From reset it starts the DCO, searches the band by counting divider edges against the reference, presets the integrator from the last two counts, pulls in on an extended phase detector, trims the loop gain from fine-code ramps (Kp = 0.165/g, Ki = 0.0025/g), measures the band step H in fine codes, and locks. In lock it detects loss of lock (4 saturated cycles in a row or a cycle slip) with a sticky bit and a restart, and hops the band by the band step of that very transition when fine comes within 16 codes of an end, so lock holds over the whole supply and temperature range. The register block holds the ratio, the band, integrator and gain presets, status and the sticky loss-of-lock bit, and every bench presets the loop through it, as bring-up would. C bring-up code, bound through DPI into Verilator, programs N and waits for lock against the model. Every analog block also has a real-number SystemVerilog model, fitted to its own transistor runs at each corner by the model bench, and the logic bench closes the loop around these models.

The logic goes through the kit's stock OpenROAD flow by one script (flow/), and the datasheet (doc/datasheet.md) gathers the ports, registers, operation and every row's figures. A second configuration, signoff/akita_slow_cold.toml, holds the DCO's band overlap and band step at slow process and -40 °C, a crossing of the specification's ranges at which the fine bank was resized (doc/crossings.md). benches/margins.py turns the values of a whole sign-off run into a table of every row's margin at ss_wire2 beside ss.

Results
-------

### Run of commit 30fc301

The whole `.ci/run` of commit 30fc301 on a clean clone (empty HOME, shared/ beside it, 8 cores, nothing else running) ended SIGNOFF OPEN with exit code 0 in 4,877 s of wall time. Every row met in the CI run of 61d4c36 was met again with the same figure, since no transistor deck, fit or model changed; agree_phase_step at tt still misses (20.94% against 20, pending after three recorded attempts, Agreement bench), and the rows of the DCO revision and the fractional mode are not built yet (pending). Its figures by corner (tt, ss, ff, ss_wire2), from the schematic unless marked model:

| Row | tt | ss | ff | ss_wire2 |
|---|---|---|---|---|
| Lock on transistors | yes | yes | yes | yes |
| Reference spur (dBc) | -64.15 | -61.63 | -59.77 | -61.86 |
| Analog supply of the closed loop, row power at most 28 (mW) | 2.289 | 1.628 | 3.486 | 1.636 |
| Duty cycle, mean less and plus 3σ (%) | 46.21, 52.72 | 45.18, 52.55 | 46.89, 52.86 | 45.14, 52.60 |
| Lock from reset, model (µs) | 3.862 | 3.806 | 3.906 | 3.710 |
| Bandwidth and peaking after trim, model (MHz, dB) | 10.50, 0.60 | 9.73, 0.69 | 9.59, 0.67 | 10.01, 0.67 |
| Jitter estimate, model (ps rms) | 1.419 | 1.841 | 1.174 | 1.956 |
| Agreement, phase and frequency step (%) | 20.94 (missed), 18.30 | 10.11, 12.72 | 13.61, 12.74 | 8.50, 15.83 |

The logic bench gave 0 failures of 425 cases with one listed miss (trim_g0p1080_f75, in the pending list), the bring-up bench 0 failures of 9 cases, and the flow bench of the smaller logic (9,245 cells after synthesis) no route violations, setup slack 0.0693 ns and hold slack 0.0194 ns (worst of slow and fast) and a logic power of 0.757 mW at the typical library with every net toggling 0.1 times a reference cycle (row logic_power, at most 4 mW). The four faults were caught in 505 s. The table below is of the earlier run of d3c6823.

The figures come from the whole `signoff run signoff/akita.toml` that .ci/run made on a clean clone of commit d3c6823 with shared/ beside it and an empty HOME, on a machine of 8 cores with nothing else running. It ended SIGNOFF OPEN: every row was met except the two agreement rows at ss_wire2, which stand in signoff/pending. The transistor figures are from the schematic: the leaf cells' xschem netlists with junction areas and the estimated wire loads, simulated in ngspice 45 with the kit's BSIM-CMG models at the four corners of the locked limits (tt 0.70 V 25 °C; ss 0.665 V 125 °C, passives +15%; ff 0.735 V -40 °C, passives -15%; ss_wire2, ss with every wire load doubled). The model figures come from the block models fitted in the same bench run at that corner. The jitter is an estimate of the noise budget (ISF kicks, .noise densities, TDC quantization and fine-code rounding through the trimmed closed loop), not a transient measurement.

| Row | Limit | tt | ss | ff | ss_wire2 | Source, bench |
|---|---|---|---|---|---|---|
| Highest frequency, band 0 fine 0 (GHz) | ≥ 6.0 | 9.67 | 6.67 | 14.04 | 6.62 | schematic, dco |
| Lowest frequency, band 31 fine 127 (GHz) | ≤ 4.0 | 2.15 | 1.33 | 3.48 | 1.33 | schematic, dco |
| Least overlap of adjacent bands (%) | ≥ 20 | 52.3 | 37.9 | 65.7 | 37.3 | schematic, dco |
| Prescaler ÷4 and ÷5, highest input (GHz) | ≥ 7.8 | 11 | 11 | 11 | 11 | schematic, divider (end of its grid) |
| Prescaler ÷4 and ÷5, lowest input (GHz) | ≤ 3.5 | 1.5 | 1.5 | 1.5 | 1.5 | schematic, divider (end of its grid) |
| Ratios 16 to 24 miscounted | 0 | 0 | 0 | 0 | 0 | schematic, divider |
| Prescaler ÷4 over ÷5 power at 6 GHz (stretch, not met) | ≤ 0.60 | 0.739 | 0.746 | 0.735 | 0.758 | schematic, divider |
| Lock at 5.0 GHz on transistors | locked | yes | yes | yes | yes | schematic, loop |
| Reference spur (dBc) | ≤ -35 | -64.2 | -61.6 | -59.8 | -61.9 | schematic, loop |
| Loop power at 5.0 GHz, analog supply and logic (mW) | ≤ 32 | 3.29 (2.29 + 1.00) |  |  |  | schematic, loop, and the logic's flow |
| Duty cycle, mean less 3σ (%) | ≥ 45 | 46.21 | 45.18 | 46.89 | 45.14 | schematic, duty |
| Duty cycle, mean plus 3σ (%) | ≤ 55 | 52.72 | 52.55 | 52.86 | 52.60 | schematic, duty |
| Lock from reset, band search and trim included (µs) | ≤ 5.0 | 4.10 | 3.91 | 4.60 | 3.77 | model, model |
| Bandwidth after trim (MHz) | 8 to 12 | 10.61 | 9.15 | 9.95 | 10.36 | model, model |
| Peaking after trim (dB) | ≤ 1.5 | 0.63 | 0.69 | 0.67 | 0.64 | model, model |
| Jitter, 100 kHz to 100 MHz at 5.0 GHz, estimate (ps rms) | ≤ 5.0 (stretch ≤ 4.0) | 1.42 | 1.78 | 1.18 | 1.85 | model, model (noise budget) |
| Model against transistors, phase step (%) | ≤ 20 | 14.7 | 17.3 | 9.3 | 22.9 (missed) | model and schematic, agree |
| Model against transistors, frequency step (%) | ≤ 20 | 14.0 | 18.2 | 9.5 | 39.7 (missed) | model and schematic, agree |
| Logic bench failures, cases, unknown outputs after reset | 0, ≥ 6, 0 | 0, 321, 0 | | | | model, logic (no corner) |
| Bring-up code failures, cases | 0, ≥ 4 | 0, 7 | | | | model, bringup (no corner) |
| Logic flow: route violations | 0 | 0 | | | | layout of the logic, flow (no corner) |
| Logic flow: setup slack, worst of slow and fast (ns) | ≥ 0 | 0.119 | | | | layout of the logic, flow |
| Logic flow: hold slack, worst of slow and fast (ns) | ≥ 0 | 0.020 | | | | layout of the logic, flow |

In that run the loop bench added the logic's power at 250 MHz from a recorded flow run of commit c290e65 outside CI (Logic flow, Results), so the row's 3.29 mW is 2.29 mW of analog supply and 1.00 mW of logic. The loop bench now measures the analog supply alone (the row power, at most 28 mW), since the logic runs in d_cosim, and the logic's power is the flow bench's own row logic_power. The flow bench in the same CI run gave the same slacks, violations and power as that flow run.

### Margins with doubled wire loads

The table below was made by `python3 benches/margins.py build/signoff/akita/spec/values.csv --run ...` from that run's values.

Figures of the whole .ci/run of commit d3c6823 on a clean clone. A margin is the distance inside the limit; * marks a margin at ss_wire2 under half the margin at ss.

| Row | Limit | ss | Margin at ss | ss_wire2 | Margin at ss_wire2 | |
|---|---|---|---|---|---|---|
| range_low | at most 4 GHz | 1.332 | 2.668 | 1.332 | 2.668 |  |
| range_high | at least 6 GHz | 6.668 | 0.6679 | 6.616 | 0.6163 |  |
| band_overlap | at least 20 % | 37.87 | 17.87 | 37.3 | 17.3 |  |
| prescaler_div4_high | at least 7.8 GHz | 11 | 3.2 | 11 | 3.2 |  |
| prescaler_div5_high | at least 7.8 GHz | 11 | 3.2 | 11 | 3.2 |  |
| prescaler_div4_low | at most 3.5 GHz | 1.5 | 2 | 1.5 | 2 |  |
| prescaler_div5_low | at most 3.5 GHz | 1.5 | 2 | 1.5 | 2 |  |
| divide_ratio | at most 0 | 0 | 0 | 0 | 0 |  |
| prescaler_div4_power (stretch) | at most 0.6 | 0.7459 | -0.1459 | 0.7578 | -0.1578 |  |
| lock | at least 1 | 1 | 0 | 1 | 0 |  |
| reference_spur | at most -35 dBc | -61.63 | 26.63 | -61.86 | 26.86 |  |
| duty_low | at least 45 % | 45.18 | 0.184 | 45.14 | 0.143 |  |
| duty_high | at most 55 % | 52.55 | 2.449 | 52.6 | 2.404 |  |
| lock_time | at most 5 us | 3.906 | 1.094 | 3.774 | 1.226 |  |
| bandwidth_low | at least 8 MHz | 9.148 | 1.148 | 10.36 | 2.36 |  |
| bandwidth_high | at most 12 MHz | 9.148 | 2.852 | 10.36 | 1.64 |  |
| peaking | at most 1.5 dB | 0.686 | 0.814 | 0.639 | 0.861 |  |
| jitter | at most 5 ps | 1.783 | 3.217 | 1.849 | 3.151 |  |
| jitter_stretch (stretch) | at most 4 ps | 1.783 | 2.217 | 1.849 | 2.151 |  |
| agree_phase_step | at most 20 % | 17.33 | 2.67 | 22.86 | -2.86 | * |
| agree_frequency_step | at most 20 % | 18.17 | 1.83 | 39.74 | -19.74 | * |

Not measured at both corners: lock_typical, power, logic_failures, logic_cases, logic_unknown_outputs, flow_violations, flow_setup_slack, flow_hold_slack, bringup_failures, bringup_cases.

The two marked rows are the agreement rows, which miss at ss_wire2 and are not yet mended (pending, with the reading in Agreement bench, Runs made). Every other row keeps at ss_wire2 more than half of its margin at ss.

### Time

Times of the whole `.ci/run` of commit 30fc301 on 8 cores with nothing else running, read from the benches' own printouts (bench_wall_s, flow_wall_s) and the run folders:

| Step | Wall time (s) | Notes |
|---|---|---|
| make all and the short tests | 224 | 715 tests in 164 s, one pytest-xdist worker a core |
| spec check | 4,187 | signoff runs the corners and benches side by side |
| dco (deck), each corner | 326 to 362 | with the slow and cold configuration's own dco run (361 s) beside it |
| divider (deck), each corner | 231 to 331 | |
| loop, each corner | 1,441 to 2,375 | one thread |
| model, each corner | 1,236 to 1,897 | block fit 995 to 1,051 s of CPU (TDC 776 to 808 s, DCO 272 to 316 s), model run 50 to 58 s, noise budget 85 to 104 s |
| agree, each corner | 1,733 to 2,185 | 3,151 to 3,997 s of CPU, never more than three ngspice runs at once |
| duty, each corner | 275 to 360 | |
| flow | 1,396 | 2,162 s of CPU on two threads |
| logic | 189 | |
| bring-up | under 1 | |
| faults | 505 | all four caught; the retime and flow faults on their own short benches (make retime-check, make cts-hold-check) |
| whole .ci/run | 4,877 | 81 minutes, against 6,105 s for commit 61d4c36 |

The spec check took as long as before because signoff started the agree benches last, about 2,200 s into the check, after the model bench of the same corner, whatever the order of the configuration's includes; the whole run is still 6 minutes over the 75 aimed at. The agree bench's CPU fell by about 30% and its wall by about 40% once the one-fine-code run, which gates no row, was dropped (Agreement bench, Cost of the bench).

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
| benches/ | ngspice decks and the scripts of command benches (dco, divider, tdc, loop, duty, model, agree, logic, bringup, flow), the short benches of two faults (retime_check, cts_hold_check), the ngspice runs and corner headers that they share (spice.py), the d_cosim shim, measurements |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | short tests; tests/cases holds the committed model fits, tests/faults the planted bugs, tests/fixtures reports of earlier flow runs, tests/behavioural the loop closed on behavioural blocks |
| mk/ | make fragments of the logic, the models and the benches |
| doc/ | datasheet, design review table, design notes, failure notes, plots |
