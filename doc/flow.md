# Logic flow

The product top akita_top goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform asap7) by one script, flow/run_flow.sh. The settings are in flow/config.mk and the constraints in flow/constraints.sdc. The script takes the RTL list LOGIC_TOP_RTL of mk/logic.mk, runs the flow to its final step in a run folder outside the sources, and then times the routed block again at both kit corners with flow/corner_report.tcl. That last step reads the final database with the parasitics that the flow extracted, times both corners even if the flow itself was set to repair only one, and reports the power at both corners and at the kit's typical library.

The command bench `flow` (benches/flow_bench.py) runs the script in its own folder ($SIGNOFF_DIR/orfs under signoff, build/flow from `make flow`) and reads its figures from the flow's own reports:

| Figure | Report | Meaning |
|---|---|---|
| route_violations | 5_route_drc.rpt, checked against the router's metrics (5_2_route.json) | violations left by the detailed router |
| setup_slack_ns, hold_slack_ns | 6_corners.rpt | worst slack over the slow and fast corners |
| setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns | 6_corners.rpt | the same at each corner |
| logic_power_mw | 6_corners.rpt | total power at the typical library (see Power) |
| power_slow_mw, power_fast_mw, power_typical_mw | 6_corners.rpt | total power at each corner and at the typical library |
| power_toggles_per_ref_cycle | 6_corners.rpt | the toggle rate of every net that the power figures assume |
| cell_count | 6_report.json | standard cells after the flow, taps included and fillers not |
| flow_cpu_s, flow_wall_s | the bench's own clock | user and system time of every process of the flow, and its wall time (not printed with --reports-only) |

A flow that exits with an error, a missing report, a missing corner section, a power table without its total or in other units, a missing or unequal toggle rate, or a line that cannot be read fails the bench. `python3 benches/flow_bench.py --run RUN --reports-only` judges a finished run again. The bench writes no file for other benches: the loop bench's power row is the analog supply alone.

## Settings

| Setting | Value | Reason |
|---|---|---|
| ASAP7_USE_VT | LVT | the IP is specified in low-threshold devices |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ADDER_MAP_FILE | empty | see below |
| ABC_AREA | 1 | abc's area script: 10% fewer cells than its delay script and a quarter less routing time, with setup met at the slow corner |
| CORNER | WC | synthesis maps at the slow corner |
| CORNERS | slow fast (the kit's WC and BC NLDM Liberty) | repair and timing at both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 50 ps, 20 ps | repair aims past zero, so that detailed routing and extraction leave positive slack |
| OR_SEED | 7 | |
| NUM_CORES | from the environment, else 2 | a fixed count, so that a run elsewhere repeats these settings; under signoff the flow shares the machine with the transistor benches |

With the kit's adder map, Yosys builds every adder and comparator from the full- and half-adder cells FAx1 and HAxp5. Each comes in one weak size, so resizing can't speed up their carry chains, and the chain behind word missed setup at the slow corner by 0.73 ns after repair. With the adder map left empty, abc maps the arithmetic to ordinary gates, and the same RTL met setup with abc's delay script. Once the trim's step search had left the path behind word (the failure note "Logic flow: CI ran out of time"), the area script met it as well.

## Constraints

Times are in ps and loads in fF, as in the asap7 Liberty. The derate is 0.95 early and 1.05 late on every cell and net. The SDC names ports and leaf pins only, since the layout is read flat.

| Item | Constraint | Reason |
|---|---|---|
| ref_clk | 4000 ps | 250 MHz reference |
| div_clk | 1000 ps | the divider reaches about 0.9 GHz in the fastest band at the fast corner with N = 16 |
| bus_clk | 4000 ps | APB register bus, up to 250 MHz |
| word[16:0] | input delay 100 ps (min 20 ps) after the falling edge of ref_clk | the retiming flops launch the word on the falling edge, a clock-to-q after it |
| psel, penable, pwrite, paddr, pwdata | input delay 1600 ps (min 20 ps) from bus_clk | the APB master keeps 40% of the period for its own logic |
| prdata, pready, pslverr | output delay 1600 ps (min 0) to bus_clk | the master samples at the next bus_clk edge after its wires and setup |
| band, fine, fine_sub, dco_en, p, s | output delay 2000 ps (min 0) to ref_clk | the codes must settle at the DCO and divider within half a period (the bank drivers take 280 ps at ss). fine_sub is formed after the edge ("Logic", section Timing after word) |
| state, locked, lock_lost, error_code, code, early, integrator, kp, ki, trim_g, band_step | output delay 2000 ps (min 0) to ref_clk | observe outputs, read by ref_clk logic next to the block |
| data inputs, resets | 20 ps input transition | |
| outputs | 1 fF load | |
| rst_n, bus_rst_n | false paths | asynchronous resets |
| Gray count to the first flops of both synchroniser chains (core.counter.sampled, core.counter.rise_sampled) | max delay 1000 ps without clock latency, no hold check | one bit changes per div_clk edge, so a datapath of one div_clk period keeps the sample within one count |
| ref_clk to div_clk | false path | the only path is the loop reset from the HOLD synchroniser, released while dco_en is low and div_clk is quiet |
| HOLD and the clear toggle to regs.hold_sync[0] and regs.clear_sync[0], the status word to regs.status_meta | max delay 4000 ps without clock latency, no hold check | two-flop synchronisers, bounded by one period of the destination clock |
| configuration registers (ratio, overrides, band, integrator and gain values) to ref_clk | false paths | software changes them only while the loop is held in reset |

OpenSTA has no -datapath_only, and set_max_delay -ignore_clock_latency with set_false_path -hold is its equivalent. No clock groups are set. One more path crosses and is still timed: the recovery check from regs.hold (bus_clk) through the loop's reset to the edge counter's div_clk flops. It sits within ±10 ps at the floorplan with ideal clocks and had +654 ps after CTS in a flow run of 46af71f. The reset is released only through hold_sync, so a false path would be justified, but none is set.

## Logic size

The logic size is the cell count of akita_top in the flow's synthesis report (synth_stat.txt in the run's reports, the cells of akita_top after abc's area mapping), before placement adds taps, buffers and repair cells. The flow run of Results gave 8,712 cells, 807 of them flip-flops, against 9,245 cells and 800 flip-flops at commit 5dde223 and 10,095 cells and 745 flip-flops at commit cf3199d. The size row's limit of 6,000 cells is not met after three attempts.

| Attempt | Step | Commit | Cells |
|---|---|---|---|
| first | divider, band-step meter and trim restructured | a6124c6 | 8,646 |
| | end bands counted at their own fine end, HOLD's direct reset, band-step estimate from the counts | cf3199d | 10,095 |
| second | Kp and Ki built up during the division of 1/g | 58fc394 | 9,435 |
| second | one product of the step count, flops held inverted where one flop copies another | 848eb11 | 9,245 |
| third | the first reading's trial summed over ten cycles | 45ceaac | 8,724 |
| third | one reference counter in the phase detector, the band-step estimate's spread limited to 20 | 185bb7b | 8,712 |

The counts come from the flow's synthesis step alone (`flow/run_flow.sh RUN synth` on a copy of the RTL), which gives the same count as the whole run. The count does not change when signals are renamed, but abc's area mapping moves by up to about 350 cells with changes that leave the logic as it was or make it strictly smaller. H' written as 7 bits in the preset's product alone gave 9,075 cells against 8,722, and the three changes weighed for the third attempt's second step gave 8,712 to 8,996 cells depending on which of them were taken together. A single figure is therefore good to a few hundred cells, and a change is judged by its logic as well as by its count.

### Where the cells are

The table counts each module at commits 5dde223 and 185bb7b in a synthesis of akita_top that keeps every module apart (the flow's synthesis with SYNTH_HIERARCHICAL=1 and every module in SYNTH_KEEP_MODULES, by its elaborated name such as pi_filter$akita_top.core.filter). Each count excludes the module's submodules. Inputs that the sequencer drives with constants are not simplified in this form, so the sum exceeds the flattened count, and modules whose RTL did not change moved by up to 90 cells between the two runs.

| Module | Commit 5dde223 | Commit 185bb7b |
|---|---|---|
| akita_logic, its own logic (sequencer, preset, trial and gain arithmetic, band register) | 4,643 | 3,435 |
| pi_filter | 1,631 | 1,631 |
| loop_trim | 1,352 | 1,302 |
| band_step_meter | 1,329 | 1,324 |
| divider | 1,239 | 1,239 |
| akita_regs | 646 | 645 |
| band_search | 612 | 637 |
| phase_detector | 278 | 178 |
| edge_counter | 209 | 209 |
| tdc_decode | 109 | 109 |
| lock_detect | 75 | 75 |
| akita_top | 12,123 | 10,784 |

To rank what is left, each expression of commit 5dde223 was replaced in a copy by one of its inputs (the trial's product by 1/g itself, the numerator by the distance, a product of two values by their sum), and the copy went through the flow's synthesis. The drop is an upper bound of what a new form can save, since the logic behind the removed input folds away as well, and it carries the mapping's spread.

| Expression at commit 5dde223 | Cells | Drop |
|---|---|---|
| none | 9,245 | |
| the first reading's trial, (c_fast - c_slow)·77·1/g | 8,597 | 648 |
| the band-step estimate, spread times the constant of N | 8,630 | 615 |
| the PI filter's Kp·e | 8,821 | 424 |
| the preset's numerator, H'·distance | 8,822 | 423 |
| the Kp and Ki sums | 8,887 | 358 |
| the PI filter's Ki·e | 9,071 | 174 |
| 1/g from kp_value, kp_value·1552 | 9,314 | none |

At commit 185bb7b the same replacement of the band-step estimate's product gives 8,034 cells (a drop of 678) and of the preset's numerator 8,174 (538). Of the 807 flip-flops, 130 are the status synchroniser of the register block and 62 its configuration registers, 60 the edge counter and its two synchronisers, 53 the Kp and Ki sums and 17 the trial's sum.

### Third attempt

akita_logic gives the same outputs in every cycle as at commit 5dde223, except for one capture: the 1/g that the gain override derives from kp_value is taken in the first cycle of pull-in, where it was taken in the cycle that pull-in ended. A bus write of GAINS during pull-in with GAIN_OVR set therefore reaches kp and ki at once, as before, but not the 1/g of the H measurement and its trial ("Logic", section Overrides).

- The trial, H'' = 4.8·(c_fast - c_slow)/g, was a parallel product of the 6-bit spread, 77 and the top ten bits of 1/g. It is now summed over ten cycles, sum = 2·sum + bit·77·spread, MSB first, in a 16-bit register with a flag that stays set once the sum passes 16 bits (the trial is then 64 whatever follows). In GAIN the bits come from the quotient as the divider shifts them in, in cycles 1 to 10, and the reading starts at the division's end in cycle 17. In pull-in they come from the inverse register, written from kp_value in pull-in's first cycle, in cycles 1 to 10, and pull-in cannot end before cycle 16 since it needs 16 quiet codes. A quotient saturated at GAIN's start ends GAIN in its first cycle with 1/g of all ones, whose trial is 64 for every spread but zero (33). The timer, which only START and PULLIN read, is cleared when the trim ends so that it counts GAIN's cycles. The sum replaced 648 cells at most and added 17 flip-flops, and the step gave 8,724 cells against 9,245.
- The phase detector held a count of reference edges and a baseline taken at the rebase, and subtracted both from the divider count. It now counts reference edges from the baseline in one register, which a rebase sets to the divider count plus one, so one subtraction gives the lag and 10 flip-flops are gone. A late divider was found from the difference of the falling-edge and rising-edge counts being nonzero, and is now found from the two counts being unequal.
- The band-step estimate is clamp((spread·k_N + 8)/16, 33, 111) with k_N from 93 to 140 in 4 fraction bits. Every N gives 111 from a spread of 20 up (20·93/16 is over 111), so the spread is limited to 20 before the product, which becomes 5 by 8 bits.

The preset's numerator and the band-step estimate stay parallel. The band search captures the slower band's count at the edge that raises done, band_step takes the estimate at the next edge, and the divider starts at that same edge, so their inputs exist exactly one cycle before use, as the second attempt found. A serial form would move band_step and PRESET's length, which the ports show. The preset's quotient never reaches 2^23 (H' is at most 111 and the distance at most the spread), so a division of 23 bits started one cycle later would end at the same edge and give the numerator's product two cycles, enough for two halves of the product but not a serial form. That was not tried. The Kp and Ki sums were already serial.

Forms that were tried in this attempt and not taken, with the flattened count against the RTL they started from:

| Trial | Cells | Against |
|---|---|---|
| Kp·e and Ki·e from the code's magnitude in three rows (rows 2 and 3 never overlap, since the code lies within ±8) and the sign as an inversion with a carry in | 8,359 | 8,805 |
| the same with a 12 by 4 bit product of the magnitude, on the trial's first form | 8,707 | 8,722 |
| the residue added in the same sum as the proportional term | 8,589 | 8,359 |
| the band search's timer of 7 bits (its longest window is 128) | 8,805 | 8,712 |
| the band-step estimate as a table of N and the limited spread, built at elaboration | 8,494 | 8,359 |
| the divider's quotient shifted into the bottom of its work word, below the numerator bits still to come | 8,567 | 8,359 |

The magnitude rows took the PI filter from 1,631 to 1,279 cells in the hierarchical synthesis, the largest single cut found here, but tests/test_logic_bench.py plants its sign and gain bugs by replacing the two product lines of pi_filter.sv, so the form needs those plants rewritten first and was left out. The divider's work word already loses its constant-zero bits in synthesis, so sharing it with the quotient saved only 8 flip-flops, and the quotient held the whole result only from done onwards.

tests/logic/tb_akita_logic_compare.sv compared every step with its reference loop (below), which now takes kp_value in the first cycle of pull-in as the product does, in a commit of its own, and uses its own copies of the phase detector, band search and PI filter of commit 5dde223, so a change to those modules is compared as well. The trial, about 614·H/(codes a period) in the plant, takes values between its limits of 33 and 64 only for H/(codes a period) from about 0.054 to 0.104, which the loop comparison's plant (H of at least 30 and at most 200 codes a period) never reaches. In a run of 300,000 cycles at seed 5, all 88 readings started from pull-in or GAIN had a trial of 33 or 64. tests/logic/tb_akita_trial.sv therefore forces the state, timer, spread and 1/g of akita_logic and checks the serial trial against the parallel form for all 64 spreads and 1,024 values of 1/g, half in pull-in and half in GAIN, and for the saturated quotient at every spread, 65,600 checks. It passed on commit 45ceaac, and a copy with the sum's top carry dropped failed 678 of the 65,600 checks. `make logic-compare` runs it in full, and tests/test_logic_compare.py runs every seventh 1/g (9,472 checks) and requires the same planted difference to fail.

| Run | Commit | Result |
|---|---|---|
| loop comparison, 300,000 cycles at seeds 3 and 5, and at seeds 31 and 32 after the trial kept its clamp lines | 45ceaac | no difference |
| loop comparison, 1,000,000 cycles at seed 7 | 185bb7b | no difference, 262 resets and every state entered as often as on commit 848eb11 |
| loop comparison with a planted difference in a copy of the phase detector (a rebase that sets the reference count without the extra one) | 185bb7b | 38,382 differences in 30,000 cycles at seed 1 |
| `make logic-compare` (3 million cycles a module, the register block 3 million steps, the loop 1 million cycles, seed 7) | 185bb7b | no difference, with the same counts of divisions, readings, trims, bus transfers and states as on commits a6124c6 and 848eb11, and the trial check passed |
| logic bench, two jobs | 5dde223 (one job) and 185bb7b | identical lines for all 425 cases apart from CPU times, no failure and the one listed miss trim_g0p1080_f75 |
| bring-up bench | 5dde223 and 185bb7b | identical lines apart from the wall time |
| `make test` (TEST_JOBS=3) | 185bb7b | 717 passed, 1 expected failure |

The trial keeps the three lines of its clamp on trial_product, which now stands for the sum plus the rounding constant, because the ff sweep test of tests/test_logic_bench_script.py plants its bug by replacing those lines. `make test` was not run on commit 45ceaac itself, only the loop comparisons above, the trial check, that ff sweep test, and the override, sequence and register benches on an earlier form of the step that differed in the clamp alone.

### What remains

At 8,712 cells the logic is 2,712 cells over the limit. By the hierarchical counts of commit 185bb7b and the replacements above, the rest is spread over arithmetic that works on the code or the counts of the same or the previous cycle:

| Part | Cells | Why it stays |
|---|---|---|
| PI filter | 1,631 (hierarchical) | two products of the code and three 26-bit sums in every cycle, from a word that arrives half a period before the edge; the magnitude rows would take about 350 once the test plants allow them |
| trim and band-step meter | 1,302 and 1,324 (hierarchical) | weighted sums and a product of the code of the same cycle; the trim is in other hands |
| divider | 1,239 (hierarchical) | three divisions of 24, 16 and 12 bits in their cycles, with a 16-bit denominator |
| band-step estimate and the preset's numerator | up to 678 and 538 | inputs one cycle before use |
| register block | 645 (hierarchical) | 192 flip-flops of configuration and status that the bus reads |
| Kp and Ki sums | up to 358 (at 5dde223) | already serial, 53 flip-flops |

Taking the whole of the two one-cycle products and the magnitude rows off 8,712 would still leave about 7,100 cells. The limit of 6,000 therefore needs a change that the ports show: one multiplier and adder shared by the divider, the estimate, the numerator, the trial and the gains over more cycles, which lengthens PRESET, GAIN and the first reading, or a narrower status word that the bus reads.

### Second attempt

The second attempt kept every module's ports, and akita_top gave the same outputs in every cycle:

- Kp and Ki are no longer two constant products of the 16-bit 1/g. Each is summed from the quotient bits as the divider shifts them in during GAIN (sum = 2·sum + bit·2703, and 2621 for Ki), and rounded when the division ends. A quotient saturated at the start ends in GAIN's first cycle and takes the gains of 0xffff, which round to 2703 and 2621. Neither product reaches 2^28, so the limit of 4095 never acted and is gone.
- The two divisions after the trim take one product of the step count, 305·ΣD, as the denominator of g and, shifted once more, as the numerator of 1/g (610·ΣD).
- Every asynchronous-reset flop of the kit (DFFASRHQNx1) has only an inverted output, so a flop that copies another flop needed an inverter between them. The second flop of the status synchroniser, the div_clk Gray register and the second flop of the rising-edge count chain now hold their bits inverted. The falling-edge chain keeps its form, since the fault entry logic_count_rising_edge patches those lines.

To find what is left, each expression of commit cf3199d was replaced by zero in a copy and the copy synthesised. The drop is an upper bound of what a new form of it can save, because the logic behind it folds away as well.

| Expression at commit cf3199d | Drop in cells |
|---|---|
| Kp and Ki as products of 1/g | 1,354 |
| the PI filter's two products Kp·e and Ki·e with their adders | 1,083 |
| the first reading's trial, (c_fast - c_slow)·77·1/g | 721 |
| the preset's numerator, H'·distance | 627 |
| the band-step estimate, spread times the constant of N | 604 |
| 1/g from kp_value with the gain override | 268 |
| the integrator preset from the quotient | 239 |

Most of what is left is arithmetic that the sequencer needs within one cycle of an event. The trial is taken in the cycle that pull-in ends, from kp_value of that same cycle when the gains are overridden, and the preset's numerator and the band-step estimate in the cycle after the last count of the search. A trial built over several cycles would need kp_value to hold still, which the register block does not enforce, and the counts behind the other two exist only one cycle before they are used, so none of these became serial. The two sums added 55 flip-flops, and the status word, the configuration registers and their synchronisers, which the bus reads, leave few to remove.

Forms that were tried and not taken, with the flattened count against the RTL they started from:

| Trial | Cells | Against |
|---|---|---|
| radix-4 Booth products in the PI filter | 9,389 | 9,435 |
| one multiplier shared by the trial and the preset's numerator | 9,541 | 9,435 |
| the Kp and Ki sums kept in kp_trim and ki_trim with 15 low bits each | 9,334 | 9,235 |
| the integrator and fine, or the divider's partial remainder, held inverted | 9,281 and 9,259 | 9,134 |
| SYNTH_OPERATIONS_ARGS of -booth, of -booth -arith_tree, and of -nofsm, each of which drops the flow's Kogge-Stone carry map for Yosys's own | 10,379, 10,421 and 9,990 | 10,095 |

tests/logic/tb_akita_logic_compare.sv runs the whole of akita_logic beside its form of commit cf3199d (tests/logic/reference), which uses the earlier edge counter, divider, trim and meter and the phase detector, band search and PI filter of commit 5dde223, and which since the third attempt takes kp_value in the first cycle of pull-in. A plant closes the loop: divider edges per reference cycle fall linearly with band and fine around a random centre that may drift (so bands hop), g is 0.08 to 0.8 codes a cycle per fine code and the band step 30 to 130 fine codes, the word is the divider edge's phase at the reference edge in 40 to 200 codes a period, with noise of up to ±2 codes and random words in some runs, and the divider edges are pulses at their own times within the period. The configuration inputs change at random while rst_n is low, and while the loop runs in 1 of 20,000 cycles. lock_lost_clear is high in 1 of 64 cycles, and rst_n pulses in 1 of 4,000. tests/logic/tb_akita_regs_compare.sv runs akita_regs beside its form of commit cf3199d with bus_clk at 7 ns and ref_clk at 10 ns, APB transfers with random waits mostly inside the map, ratios near and inside 16 to 24, a status word that changes at random, and pulses of both resets. Every output is compared three times a reference cycle in the loop and twice a 0.5 ns step in the register block.

`make logic-compare` runs both, the loop for 1,000,000 cycles (LOOP_COMPARE_CYCLES) and the register block for 3,000,000 steps of 0.5 ns. Those two runs, made alone with the same arguments at seed 7 on commit 848eb11, found no difference. The loop went through 262 resets and entered SEARCH 330 times, PRESET 210, PULLIN 303, TRIM 246, GAIN 173, STEP 229, TRACK 274, LOCK 64, HOP 31 and ERROR 10 times. The register block took 42,906 reads and 42,653 writes, 23,120 of them with an error response, and 1,425 writes of LOCK_LOST. The divider, meter and trim were not rerun there, since they did not change. tests/test_logic_compare.py reruns the loop for 30,000 cycles and the register block for 400,000 steps at seed 1, and requires a planted difference to fail each: Kp summed with Ki's constant, and the second status flop not inverted.

The logic bench (`python3 benches/logic_bench.py --work DIR`) on commits cf3199d (one job) and 848eb11 (two jobs) printed identical lines for all 425 cases, with no failure and the one listed miss (trim_g0p1080_f75), and differed only in its times. The bring-up bench printed the same lines on both commits.

### First attempt

The first attempt, at commit a6124c6, restructured the divider, the band-step meter and the trim.

| Module | Commit ea97233 | Commit a6124c6 |
|---|---|---|
| divider | 1,419 | 1,239 |
| band_step_meter | 1,998 | 1,365 |
| loop_trim | 2,066 | 1,353 |
| the rest of akita_top | 6,695 | 6,803 |
| akita_top | 12,178 | 10,760 |

The table counts each module in a synthesis of akita_top that keeps these modules apart (the flow's synthesis with SYNTH_HIERARCHICAL=1 and the modules in SYNTH_KEEP_MODULES), so a module's inputs that the sequencer drives with constants are not simplified, and the sums exceed the flattened counts. The rest of akita_top did not change between the two commits, so its two counts show how far abc's mapping moves by itself (about 100 cells). At that commit, with the divider, the band-step meter and the trim all left as black boxes (SYNTH_BLACKBOXES), the flattened synthesis of the rest had 6,460 cells on its own, so the limit cannot be met by these three modules. The rest was mostly the PI filter (about 1,550 cells), the sequencer with the edge counter, phase detector and lock detector (about 3,900) and the register block (727).

The three modules keep their ports and give the same outputs in every cycle:

- The divider captures the 16-bit denominator at start and shifts the partial remainder left through the numerator's unused bits, in place of a 41-bit divisor shifted right. One subtraction gives both the quotient bit and the new remainder. bits runs from 1 to 24 (the sequencer uses 12, 16 and 24).
- The band-step meter takes the coarse and the fine reading from one product, a radix-4 Booth product of the 7-bit reading and 1/g with the rounding constant as its addend, and one adder applies it to the trial or the coarse step. The three shifts are formed from one magnitude and one negation.
- The trim reads its weights from a table of the 17 cycles of a pair. A pair accumulates on from the sum of the earlier pairs (from zero for the first), so one adder serves both. The first pair's reading is kept saturated to 12 bits, and the quotient that sets the step is taken two bits a cycle over the three cycles after the pair, since the next pair cannot start before the fourth. The share of the step in each cycle is a quarter of the step plus one from a small table of the step's two low bits.

tests/logic/tb_divider_compare.sv, tb_band_step_meter_compare.sv and tb_loop_trim_compare.sv run each module beside its earlier RTL (tests/logic/reference, the files of commit ea97233 with the module renamed) on the same seeded random inputs. The trim's reference also carries by hand the raised first reading of the later trim (failure note on the trim pairs at one speed at low g). Every input changes at every falling edge, every output is compared before each rising edge, and an asynchronous reset pulse comes about every 200,000 cycles.

| Module | Inputs |
|---|---|
| divider | bits from 1 to 24, denominators over 16 bits with zero, small and near-full values, numerators below, at and just above the saturation limit and over all 40 bits |
| band_step_meter | code over its whole range with spreads from ±1 to ±16, saturated in 1 of 64 or 1 of 8 cycles, 1/g over 16 bits with its low bits cleared now and then so that products land on their rounding ties, random trial, direction and straight step |
| loop_trim | codes from a phase that integrates the held steps with a gain from -0.1 to 1.1, plus noise of up to ±16, saturated in 1 of 256 cycles |

`make logic-compare` (3 million cycles a module, seed 7) on commit a6124c6 found no difference. The divider was started 150,348 times (44,975 of them saturated), the meter ended 8,601 readings (7,524 from a fine reading, 1,077 from the coarse one alone, 1,209 at step 0 and 214 at 255), and the trim ended 797 runs and chose 6,731 steps, every step from 4 to 32 quarter codes among them. tests/test_logic_compare.py reruns the three comparisons for 300,000, 40,000 and 200,000 cycles at seed 1, and requires a planted difference in a copy of each module (a remainder one too small, a rounding constant of 2047, one weight of 62 in place of 61) to fail. bits of 0 and of 25 to 31 are outside the divider's range and were not compared.

The logic bench (`python3 benches/logic_bench.py --work DIR` with an absolute DIR) on commits ea97233 and a6124c6 with the committed fits printed identical lines for all 321 cases, every hop and every summary figure. Only its CPU times differed (96.4 s and 118.0 s). The bring-up bench (`python3 benches/bringup_bench.py`, Verilator) on commit 781a039 printed the same lines with these three modules and with their earlier RTL.

## Results

The flow bench in the whole CI run of commit 919dec0, which carries the third attempt and the trim's raised first reading, gave 8,773 cells after synthesis and 10,658 after the route, no route violations, setup slack of +0.109 ns (slow) and +0.591 ns (fast), hold slack of +0.041 ns and +0.021 ns, and 0.739 mW at the typical library (0.678 mW slow, 0.963 mW fast). It used 2,097 s of CPU and 1,342 s of wall time beside the rest of the sign-off, against 2,162 s in the CI run of commit 30fc301.

The flow bench in the whole CI run of commit df851e3, which carries the sub-LSB bank's drive with its offset registered at the edge (failure note on the bank's setup path), gave 12,059 cells after the route, no route violations, setup slack of +0.1197 ns (slow) and +0.5946 ns (fast), hold slack of +0.0421 ns and +0.0207 ns, and 0.826 mW at the typical library (0.759 mW slow, 1.080 mW fast). It used 2,139 s of CPU and 1,566 s of wall time beside the rest of the sign-off.

The figures come from the run `python3 benches/flow_bench.py --run /work/runs/flow_size` on commit 185bb7b (two threads, the committed settings), outside CI. It took 995 s of wall time on a machine with a load average of about 2.5 of its 8 cores.

| Figure | Slow | Fast |
|---|---|---|
| setup slack (ns) | +0.124 | +0.595 |
| hold slack (ns) | +0.040 | +0.020 |
| total power at 250 MHz (mW) | 0.682 | 0.972 |

The route had no violations, and the block has 10,557 cells (8,712 after synthesis, see Logic size). At the typical library the logic takes 0.745 mW (see Power).

The flow used 1,805 s of CPU time (flow_cpu_s), twice the 15 minutes that "Akita-forward architecture" (Verification) gives the flow bench, which is not met. Detailed routing took 1,278 s of user time and global routing 202 s. That is 23% less than the run of commit 848eb11 below, made on a busier machine, so only part of it comes from the smaller logic.

The run before it, `--run /work/runs/flow_logic` on commit 848eb11 (9,245 cells after synthesis), took 1,277 s of wall time on a machine loaded to about 6 of its 8 cores. It gave setup slack of +0.069 ns (slow) and +0.580 ns (fast), hold slack of +0.041 ns and +0.019 ns, 0.757 mW at the typical library and 11,197 cells after a route with no violations after six passes of the detailed router (1,539 after the first). It used 2,344 s of CPU time. Detailed routing took 1,538 s of it and global routing 410 s, of which pin access took 81 s of wall time and the timing repair with the 50 ps setup margin 78 s. A run of commit cf3199d on the same machine half an hour earlier, under a similar load (the synthesis of 10,095 cells in Logic size), took 1,904 s in detailed routing, 671 s in global routing and 2,941 s in its stages together, so the smaller logic took about a fifth less CPU time under the same load. The run of commit a6124c6 below used 1,797 s on a quieter machine, and the CPU time of one netlist moves by 15% or more with the load beside it.

The earlier run of commit a6124c6 (`--run build/flow`, 8,646 cells after synthesis) gave setup slack of +0.088 ns and hold slack of +0.020 ns, 10,409 cells after the route and 0.694 mW at the typical library. Detailed routing took 1,237 s of its 1,797 s: 117 s of pin access, 359 s for the first pass, 398 s for the second, 166 s for the third and 138 s for the last. Global routing took 281 s.

Two trial runs of the same commit changed the CPU time by less than that spread, and their settings were not taken. With one thread (NUM_CORES=1) the run used 1,603 s (detailed routing 1,179 s) and 1,637 s of wall time, with the same slack, power and cells. With a utilisation of 55% and a placement density of 0.72 it used 1,780 s on two threads (1,011 s of wall time), with 10,212 cells, setup slack of +0.089 ns and hold slack of +0.021 ns.

In the timing repair of commit a6124c6 after global routing the worst setup endpoint was the PI filter's fine code (core.filter.fine[3]), and 31 endpoints stayed inside the 50 ps setup margin, none below zero. The paths of the final database of either run were not read with report_checks.

## Power

logic_power_mw is OpenSTA's report_power with the kit's typical library ($(TC_NLDM_LIB_FILES) of the platform, TT at 0.70 V and 25 °C) on the routed block with its extracted parasitics. Every net toggles 0.1 times a ref_clk cycle (set_power_activity -global), 25 million transitions a second, and the clock nets run at their SDC rates, div_clk at 1 GHz. The report states the rate in each corner's section, and the bench prints it as power_toggles_per_ref_cycle. Activity propagated from the inputs, OpenSTA's default, adds up through the adder trees to hundreds of transitions a cycle on some nets and gave 411 mW on an earlier netlist, so it is not used. The figure is an estimate: 0.745 mW in the run of Results. The same report gives 0.682 mW with the slow library and 0.972 mW with the fast one (0.77 V). The run of commit 848eb11 gave 0.757 mW, of which the clock nets took 40%, the run of commit cf3199d named in Results 0.764 mW, and that of commit a6124c6 0.694 mW.

## Fault

The fault entry flow_hold_margin_sign (tests/faults/flow_hold_margin_sign.patch) writes the hold margin as -20 ps in flow/config.mk, a sign slip. Hold repair then stops 20 ps short of zero slack, and the paths that started between -20 ps and zero are left as they are.

The entry runs a short bench of its own, `make cts-hold-check` (benches/cts_hold_check.py), since the row flow_hold_slack would run the whole flow again. The bench runs flow/run_flow.sh as far as the ORFS target cts on two threads in build/cts_hold, that is synthesis, floorplan, placement, clock tree synthesis and the timing repair after it, and reads the worst hold slack after CTS from the stage's metrics (cts__timing__hold__ws). The min-delay section of the stage's report (4_cts_final.rpt), which shows the worst path of each path group at the corner where it is worst, must give the same worst slack to 0.011 ps, and its hold violation count must be zero exactly when that slack is not negative. The report names only the corners of those paths, so a corner whose paths are all better at the other corner has no figure of its own. The check fails when the worst hold slack is negative.

| Run | Worst hold slack after CTS (ps) | Worst path by corner (ps) | Wall, CPU (s) |
|---|---|---|---|
| `make cts-hold-check` on commit cf3199d | +20.24 | fast +20.24 | 245, 334 |
| `python3 benches/cts_hold_check.py` in a copy of cf3199d with the patch applied | -19.54, 48 violations | slow -19.54, fast +16.99 | 262, 362 |

The patched run printed "cts hold: the hold slack after CTS is negative, -19.54 ps (48 violations)" and exited 1. A run of `flow/run_flow.sh RUN cts` on the clean tree alone took 239 s of wall time and 317 s of CPU, with the same report. In `signoff run signoff/akita.toml --only faults -j 2` on commit c60c7da, the check passed on signoff's clean copy (231 s of wall time, 312 s of CPU) and failed on the patched one with the same line (240 s, 302 s). That signoff run then began a whole clean spec check for the two faults that expect rows of the specification, and was stopped there, so it gave no verdict. The clean tree's slack after CTS lies just above the 20 ps margin that the repair aims at. tests/test_cts_hold_check.py reads the reports and metrics of the patched run and of that clean run (tests/fixtures/cts_hold) and made-up reports with the worst path at either corner, and requires a missing or garbled report, a missing metric, a disagreement between the two and a violation count that contradicts the slack to fail.

Before the short bench the entry expected the row flow_hold_slack to fail, so the whole flow ran again under the fault. The patch applied to a clone of commit a6124c6, run by `python3 benches/flow_bench.py --run RUN` on two threads beside a trial run of one thread, ended with hold slack of -0.0160 ns at the slow corner and -0.0011 ns at the fast one, with no route violations and setup met (+0.087 ns), so only flow_hold_slack failed. That run used 1,567 s of CPU time.

## Plot

doc/plots/logic_layout.png shows metals M1 to M7 of the routed block. It is generated by `$PYTHON_EXE benches/plot_logic_layout.py RUN --output doc/plots/logic_layout.png` (`make flow-plot` for build/flow) with KLayout from the final GDS of a run, and the PNG names its generator in a text chunk. The committed plot is of the flow bench's run in the whole CI run of commit 919dec0 (Results).
