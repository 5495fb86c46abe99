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
| ABC_AREA | 0 | abc maps for speed |
| CORNER | WC | synthesis maps at the slow corner |
| CORNERS | slow fast (the kit's WC and BC NLDM Liberty) | repair and timing at both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 50 ps, 20 ps | repair aims past zero, so that detailed routing and extraction leave positive slack |
| OR_SEED | 7 | |
| NUM_CORES | from the environment, else the machine's core count | |

With the kit's adder map, Yosys builds every adder and comparator from the full- and half-adder cells FAx1 and HAxp5. Each comes in one weak size, so resizing can't speed up their carry chains, and the chain behind word missed setup at the slow corner by 0.73 ns after repair. With the adder map left empty, abc maps the arithmetic to ordinary gates, and the same RTL meets setup.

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

The figures come from the run `NUM_CORES=4 python3 benches/flow_bench.py --run RUN` on a copy of commit eb1d8c3, outside CI, which took 1,749 s of wall time beside a second flow run.

| Figure | Slow | Fast |
|---|---|---|
| setup slack (ns) | +0.077 | +0.581 |
| hold slack (ns) | +0.039 | +0.020 |
| total power at 250 MHz (mW) | 0.978 | 1.320 |

The route had no violations after five passes of the detailed router (4,849 in the first), and the block has 20,627 cells. Of the run's 1,711 s in the flow's steps, detailed routing took 900 s (3,361 s of CPU time on four threads), global routing with its pin access 277 s and synthesis 104 s, and the steps used 4,575 s of CPU time in all. The worst setup paths still start at word and end in the trim's step size (+0.077 ns), the PI filter's integrator and the band-step meter's step (about +0.11 ns), so the setup margin at the slow corner is small (doc/failures/logic-setup-slow-corner.md).

## Power

logic_power_mw is OpenSTA's report_power at the fast corner (0.77 V, 25 °C), the kit corner with the highest supply. Every net toggles 0.1 times a ref_clk cycle (set_power_activity -global), and the clock nets run at their SDC rates, div_clk at 1 GHz. Activity propagated from the inputs, OpenSTA's default, adds up through the adder trees to hundreds of transitions a cycle on some nets and gave 411 mW, so it is not used. The figure is an estimate. `--record` writes it to flow/logic_power.txt, and the loop bench adds it to the analog supply of its closed-loop run in the power row.

## Fault

The fault entry flow_hold_margin_sign (tests/faults/flow_hold_margin_sign.patch) writes the hold margin as -20 ps in flow/config.mk, a sign slip. Hold repair then stops 20 ps short of zero slack, and the paths that started between -20 ps and zero are left as they are. The row flow_hold_slack catches it.

The patched copy of commit eb1d8c3, run beside the run above, ended with hold slack of -0.013 ns at the slow corner and -0.0002 ns at the fast one, with no route violations and setup met, so only flow_hold_slack fails.

## Plot

doc/plots/logic_layout.png shows metals M1 to M7 of the routed block. It is generated by `$PYTHON_EXE benches/plot_logic_layout.py RUN --output doc/plots/logic_layout.png` (`make flow-plot` for build/flow) with KLayout from the final GDS of the run above, and the PNG names its generator in a text chunk.
