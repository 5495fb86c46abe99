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

### Run of commit 919dec0

The whole `.ci/run` of commit 919dec0 on a clean clone (empty HOME, shared/ beside it, 8 cores) ended SIGNOFF OPEN with exit code 0 in 4,781 s of wall time. The spec check passed 29 of its 38 items: agree_phase_step misses at tt (20.94% against 20, pending after three recorded attempts, Agreement bench), and the eight rows of the DCO revision and the fractional mode are not built yet (pending). The four faults were caught in 522 s, and the slow and cold configuration gave SIGNOFF PASS beside it. Every transistor and model figure is the same as in the CI run of commit 30fc301, since no deck, fit or model changed and the trim's change acts only below g = 0.165. The logic bench gave 0 failures of 425 cases with no listed miss, and the flow bench, on logic of 8,773 cells after synthesis, the slack and power of the table.

The transistor figures are from the schematic: the leaf cells' xschem netlists with junction areas and the estimated wire loads, simulated in ngspice 45 with the kit's BSIM-CMG models at the four corners of the locked limits (tt 0.70 V 25 °C; ss 0.665 V 125 °C, passives +15%; ff 0.735 V -40 °C, passives -15%; ss_wire2, ss with every wire load doubled). The model figures come from the block models fitted in the same bench run at that corner. The jitter is an estimate of the noise budget (ISF kicks, .noise densities, TDC quantization and fine-code rounding through the trimmed closed loop), not a transient measurement. The table was made by `python3 benches/margins.py build/signoff/akita/spec/values.csv --datasheet --run ...` from that run's values. A margin is the distance inside the limit and is negative where the row is unmet.

| Row | Limit | tt | ss | ff | ss_wire2 | Least margin | Margin at ss_wire2 | Source |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 4 GHz | 2.145 | 1.332 | 3.477 | 1.332 | 0.5229 | 2.668 | schematic |
| range_high | ≥ 6 GHz | 9.669 | 6.668 | 14.04 | 6.616 | 0.6163 | 0.6163 | schematic |
| band_overlap | ≥ 20 % | 52.3 | 37.87 | 65.68 | 37.3 | 17.3 | 17.3 | schematic |
| prescaler_div4_high | ≥ 7.8 GHz | 11 | 11 | 11 | 11 | 3.2 | 3.2 | schematic |
| prescaler_div5_high | ≥ 7.8 GHz | 11 | 11 | 11 | 11 | 3.2 | 3.2 | schematic |
| prescaler_div4_low | ≤ 3.5 GHz | 1.5 | 1.5 | 1.5 | 1.5 | 2 | 2 | schematic |
| prescaler_div5_low | ≤ 3.5 GHz | 1.5 | 1.5 | 1.5 | 1.5 | 2 | 2 | schematic |
| divide_ratio | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| prescaler_div4_power (stretch) | ≤ 0.6 | 0.7386 (unmet) | 0.7459 (unmet) | 0.7347 (unmet) | 0.7578 (unmet) | -0.1578 | -0.1578 | schematic |
| lock_typical | ≥ 1 | 1 |  |  |  | 0 |  | schematic |
| lock | ≥ 1 | 1 | 1 | 1 | 1 | 0 | 0 | schematic |
| reference_spur | ≤ -35 dBc | -64.15 | -61.63 | -59.77 | -61.86 | 24.77 | 26.86 | schematic |
| power | ≤ 28 mW | 2.289 |  |  |  | 25.71 |  | schematic |
| logic_power | ≤ 4 mW | 0.739 |  |  |  | 3.261 |  | layout of the logic |
| spur_any | ≤ -40 dBc | not measured | not measured | not measured | not measured |  |  | model |
| duty_low | ≥ 45 % | 46.21 | 45.18 | 46.89 | 45.14 | 0.143 | 0.143 | schematic |
| duty_high | ≤ 55 % | 52.72 | 52.55 | 52.86 | 52.6 | 2.136 | 2.404 | schematic |
| dco_stress | ≤ 0.81 V | not measured | not measured | not measured | not measured |  |  | schematic |
| divider_stress | ≤ 0.81 V | not measured | not measured | not measured | not measured |  |  | schematic |
| lock_time | ≤ 5 us | 3.862 | 3.806 | 3.906 | 3.71 | 1.094 | 1.29 | model |
| bandwidth_low | ≥ 8 MHz | 10.5 | 9.726 | 9.594 | 10.01 | 1.594 | 2.013 | model |
| bandwidth_high | ≤ 12 MHz | 10.5 | 9.726 | 9.594 | 10.01 | 1.497 | 1.987 | model |
| peaking | ≤ 1.5 dB | 0.599 | 0.693 | 0.666 | 0.67 | 0.807 | 0.83 | model |
| jitter | ≤ 5 ps | 1.419 | 1.841 | 1.174 | 1.956 | 3.044 | 3.044 | model |
| jitter_stretch (stretch) | ≤ 4 ps | 1.419 | 1.841 | 1.174 | 1.956 | 2.044 | 2.044 | model |
| agree_phase_step | ≤ 20 % | 20.94 (unmet) | 10.11 | 13.61 | 8.5 | -0.94 | 11.5 | model and schematic |
| agree_frequency_step | ≤ 20 % | 18.3 | 12.72 | 12.74 | 15.83 | 1.7 | 4.17 | model and schematic |
| logic_failures | ≤ 0 | 0 |  |  |  | 0 |  | model |
| logic_cases | ≥ 6 | 425 |  |  |  | 419 |  | model |
| logic_unknown_outputs | ≤ 0 | 0 |  |  |  | 0 |  | logic RTL |
| flow_violations | ≤ 0 | 0 |  |  |  | 0 |  | layout of the logic |
| flow_setup_slack | ≥ 0 ns | 0.1087 |  |  |  | 0.1087 |  | layout of the logic |
| flow_hold_slack | ≥ 0 ns | 0.0212 |  |  |  | 0.0212 |  | layout of the logic |
| bringup_failures | ≤ 0 | 0 |  |  |  | 0 |  | model |
| bringup_cases | ≥ 4 | 9 |  |  |  | 5 |  | model |
| dtc_range | ≥ 275 ps | not measured | not measured | not measured | not measured |  |  | schematic |
| frac_lock_typical | ≥ 1 | not measured |  |  |  |  |  | schematic |
| frac_lock_time | ≤ 5 us | not measured | not measured | not measured | not measured |  |  | model |
| frac_spur | ≤ -40 dBc | not measured | not measured | not measured | not measured |  |  | model |
| frac_jitter | ≤ 5 ps | not measured | not measured | not measured | not measured |  |  | model |

The power row is the analog supply of the closed loop on transistors at tt, and logic_power is the routed logic's power at the kit's typical library with every net toggling 0.1 times a reference cycle, from the flow bench's own run. Together they draw 3.03 mW of the specification's 32 mW.

### Margins with doubled wire loads

The table below was made by `python3 benches/margins.py build/signoff/akita/spec/values.csv --run ...` from the values of the same run.

Figures of the whole .ci/run of commit 919dec0 on a clean clone. A margin is the distance inside the limit; * marks a margin at ss_wire2 under half the margin at ss.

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
| lock_time | at most 5 us | 3.806 | 1.194 | 3.71 | 1.29 |  |
| bandwidth_low | at least 8 MHz | 9.726 | 1.726 | 10.01 | 2.013 |  |
| bandwidth_high | at most 12 MHz | 9.726 | 2.274 | 10.01 | 1.987 |  |
| peaking | at most 1.5 dB | 0.693 | 0.807 | 0.67 | 0.83 |  |
| jitter | at most 5 ps | 1.841 | 3.159 | 1.956 | 3.044 |  |
| jitter_stretch (stretch) | at most 4 ps | 1.841 | 2.159 | 1.956 | 2.044 |  |
| agree_phase_step | at most 20 % | 10.11 | 9.89 | 8.5 | 11.5 |  |
| agree_frequency_step | at most 20 % | 12.72 | 7.28 | 15.83 | 4.17 |  |

Not measured at both corners: lock_typical, power, logic_power, spur_any, dco_stress, divider_stress, logic_failures, logic_cases, logic_unknown_outputs, flow_violations, flow_setup_slack, flow_hold_slack, bringup_failures, bringup_cases, dtc_range, frac_lock_typical, frac_lock_time, frac_spur, frac_jitter.

Every row keeps at ss_wire2 more than half of its margin at ss.

### Time

Times of the whole `.ci/run` of commit 919dec0 on 8 cores, read from the benches' own printouts (bench_wall_s, flow_wall_s) and the run folders. A few plots were drawn on the same machine during the run, a load of under one core for under a minute.

| Step | Wall time (s) | Notes |
|---|---|---|
| make all and the short tests | about 165 | 717 tests in 146 s, one pytest-xdist worker a core |
| spec check | 4,094 | signoff runs the corners and benches side by side |
| dco (deck), each corner | 286 to 320 | |
| divider (deck), each corner | 201 to 296 | |
| loop, each corner | 1,342 to 2,242 | one thread |
| model, each corner | 1,186 to 1,851 | block fit 942 to 1,061 s of CPU (TDC 684 to 794 s, DCO 217 to 260 s), model run 49 to 56 s, noise budget 93 to 116 s |
| agree, each corner | 1,749 to 2,245 | 3,180 to 4,121 s of CPU, never more than three ngspice runs at once; started 1,796 to 2,091 s into the run |
| duty, each corner | 265 to 349 | |
| flow | 1,342 | 2,097 s of CPU on two threads |
| logic | 201 | |
| bring-up | under 1 | |
| faults | 522 | all four caught; the retime and flow faults on their own short benches (make retime-check, make cts-hold-check) |
| whole .ci/run | 4,781 | 80 minutes; 4,877 s for commit 30fc301 on the same machine, and 4,483 s in the project's CI for commit 5dde223 |

The critical path is the agree bench of the last corner: signoff started the agree benches 1,796 to 2,091 s into the run, after the model benches, and the one at ff ended with the spec check. The whole run on this machine is 5 minutes over the 75 aimed at, while the project's CI ran commit 5dde223, whose benches are the same, in 4,483 s.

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
