# Logic flow

The product top akita_top goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform asap7) by one script, flow/run_flow.sh. The settings are in flow/config.mk and the constraints in flow/constraints.sdc. The script takes the RTL list LOGIC_TOP_RTL of mk/logic.mk, runs the flow to its final step in a run folder outside the sources, and then times the routed block again at both kit corners with flow/corner_report.tcl. That last step reads the final database with the parasitics that the flow extracted, and it times both corners even if the flow itself was set to repair only one.

The command bench `flow` (benches/flow_bench.py) runs the script in its own folder ($SIGNOFF_DIR/orfs under signoff, build/flow from `make flow`) and reads its figures from the flow's own reports:

| Figure | Report | Meaning |
|---|---|---|
| route_violations | 5_route_drc.rpt, checked against the router's metrics (5_2_route.json) | violations left by the detailed router |
| setup_slack_ns, hold_slack_ns | 6_corners.rpt | worst slack over the slow and fast corners |
| setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns | 6_corners.rpt | the same at each corner |
| logic_power_mw | 6_corners.rpt | total power at the fast corner (see Power) |
| power_slow_mw, power_fast_mw | 6_corners.rpt | total power at each corner |
| cell_count | 6_report.json | standard cells after the flow, taps included and fillers not |

A flow that exits with an error, a missing report, a missing corner section, a power table without its total, or a line that cannot be read fails the bench. `python3 benches/flow_bench.py --run RUN --reports-only` judges a finished run again, and `--record` writes the logic power to flow/logic_power.txt for the loop bench's power row.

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
| band, fine, dco_en, p, s | output delay 2000 ps (min 0) to ref_clk | the codes must settle at the DCO and divider within half a period (the bank drivers take 280 ps at ss) |
| state, locked, lock_lost, error_code, code, early, integrator, kp, ki, trim_g, band_step | output delay 2000 ps (min 0) to ref_clk | observe outputs, read by ref_clk logic next to the block |
| data inputs, resets | 20 ps input transition | |
| outputs | 1 fF load | |
| rst_n, bus_rst_n | false paths | asynchronous resets |
| Gray count to the first flops of both synchroniser chains (core.counter.sampled, core.counter.rise_sampled) | max delay 1000 ps without clock latency, no hold check | one bit changes per div_clk edge, so a datapath of one div_clk period keeps the sample within one count |
| ref_clk to div_clk | false path | the only path is the loop reset from the HOLD synchroniser, released while dco_en is low and div_clk is quiet |
| HOLD and the clear toggle to regs.hold_sync[0] and regs.clear_sync[0], the status word to regs.status_meta | max delay 4000 ps without clock latency, no hold check | two-flop synchronisers, bounded by one period of the destination clock |
| configuration registers (ratio, overrides, band, integrator and gain values) to ref_clk | false paths | software changes them only while the loop is held in reset |

OpenSTA has no -datapath_only, and set_max_delay -ignore_clock_latency with set_false_path -hold is its equivalent. No other path crosses between the clocks, so no clock groups are set.

## Results

The figures come from the run `python3 benches/flow_bench.py --run RUN` on a clone of commit c290e65 (two threads, the committed settings), outside CI, which took 1,355 s of wall time beside the fault run below.

| Figure | Slow | Fast |
|---|---|---|
| setup slack (ns) | +0.119 | +0.579 |
| hold slack (ns) | +0.037 | +0.020 |
| total power at 250 MHz (mW) | 0.713 | 1.000 |

The route had no violations after four passes of the detailed router (1,507 in the first), and the block has 12,003 cells (10,313 after synthesis, 773 of them flip-flops). The steps used 2,402 s of CPU time, of which detailed routing took 1,704 s (879 s of wall time) and global routing with its repair 341 s. A trial run of the same netlist on two threads beside two other flow runs used 1,763 s of CPU, detailed routing 1,309 s, so the CPU time of a run moves by about a quarter with the load beside it. That is three to four times the 10 minutes that "Akita-forward architecture" (Verification) gives the flow bench. The earlier netlist (20,627 cells) took 4,575 s, which CI could not fit (the failure note "Logic flow: CI ran out of time").

The worst setup paths start at word and end in the PI filter's fine code (+0.119 ns at the slow corner) and the band-step meter's step (+0.126 ns); they were read with report_checks on the final database at the slow corner after the run, a step that the bench does not run.

## Power

logic_power_mw is OpenSTA's report_power at the fast corner (0.77 V, 25 °C), the kit corner with the highest supply. Every net toggles 0.1 times a ref_clk cycle (set_power_activity -global), and the clock nets run at their SDC rates, div_clk at 1 GHz. Activity propagated from the inputs, OpenSTA's default, adds up through the adder trees to hundreds of transitions a cycle on some nets and gave 411 mW, so it is not used. The figure is an estimate. `--record` writes it to flow/logic_power.txt, and the loop bench adds it to the analog supply of its closed-loop run in the power row.

## Fault

The fault entry flow_hold_margin_sign (tests/faults/flow_hold_margin_sign.patch) writes the hold margin as -20 ps in flow/config.mk, a sign slip. Hold repair then stops 20 ps short of zero slack, and the paths that started between -20 ps and zero are left as they are. The row flow_hold_slack catches it.

The patched clone of commit c290e65, run beside the run of Results, ended with hold slack of -0.0195 ns at the slow corner and +0.0006 ns at the fast one, with no route violations and setup met (+0.119 ns), so only flow_hold_slack fails.

## Plot

doc/plots/logic_layout.png shows metals M1 to M7 of the routed block. It is generated by `$PYTHON_EXE benches/plot_logic_layout.py RUN --output doc/plots/logic_layout.png` (`make flow-plot` for build/flow) with KLayout from the final GDS of the run of Results, and the PNG names its generator in a text chunk.
