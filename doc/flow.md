# Logic flow

The product top akita_top goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform asap7, low-threshold cells) by one script, flow/run_flow.sh, with the settings in flow/config.mk and the constraints in flow/constraints.sdc. The command bench `flow` (benches/flow_bench.py) runs it in its own folder and reads its figures from the flow's own reports: the detailed router's DRC report and metrics, and a report of both kit corners that flow/corner_report.tcl writes from the final database with its parasitics. A missing report, a missing corner section or a line that cannot be read fails the bench.

## Settings

Synthesis maps at the slow corner (CORNER = WC, slang front end). The rest of the flow repairs and times both the slow and the fast corner (CORNERS = slow fast, with the kit's WC and BC Liberty), with a hold margin of 20 ps and no setup margin. The core utilisation is 30% and the placement density 0.45, to leave room for pin access around the adder cells, and setup repair works on the worst 5% of failing endpoints without the last gasp, to bound the run time. OR_SEED is 7. NUM_CORES is the machine's core count.

## Constraints

| Item | Constraint | Reason |
|---|---|---|
| ref_clk | 4000 ps | 250 MHz reference |
| div_clk | 1000 ps | the divider reaches about 0.9 GHz in the fastest band at the fast corner with N = 16 |
| bus_clk | 4000 ps | register bus, up to 250 MHz |
| derate | 0.95 early, 1.05 late | the specification's 5% |
| word[16:0] | input delay 100 ps (20 ps minimum) after the falling edge of ref_clk | the retiming flops launch on the falling edge, so the word arrives half a period before the logic's edge |
| band, fine, dco_en, p, s | output delay 2000 ps | the codes must settle at the DCO and divider within half a period |
| APB inputs and outputs | 1600 ps either side | the master keeps 40% of the period |
| rst_n, bus_rst_n | false paths | asynchronous resets |
| Gray count to its two synchroniser chains | max delay 1000 ps, no hold check | one bit changes per div_clk edge, so a datapath of one div_clk period keeps the sample within one count |
| HOLD and clear toggle to ref_clk, status to bus_clk | max delay of one destination period, no hold check | two-flop synchronisers |
| configuration registers to ref_clk | false paths | they change only while the loop is held in reset |

## Timing

The figures below come from one run of the flow outside CI, on the RTL of commit 6583aff with a core utilisation of 40% and a placement density of 0.60 (the settings before the present ones), judged by `python3 benches/flow_bench.py --reports-only` on that run.

| Figure | Slow | Fast |
|---|---|---|
| setup slack (ns) | -0.729 | +0.561 |
| hold slack (ns) | +0.040 | +0.020 |
| logic power at 250 MHz (mW) | 0.785 | 1.100 |

The route had no violations, and the design has 17,115 cells after the flow. The run took 32 minutes of wall time on two cores of a shared machine, 15 of them in detailed routing.

Setup misses at the slow corner. The worst paths start at word, pass the TDC decode (a population count of the thermometer code) and end in the PI filter's integrator, the band-step meter and the trim's step size, whose choice of step compares the first pair's reading with 28 thresholds. They need about 2.7 ns at the slow corner with the late derate, against the 2 ns left after the falling edge. The row stands in the pending list. The fix is for the logic: the trim's step size can be chosen a cycle after its reading, and the decode can be moved ahead of the retiming flops or given a cycle of its own only if the loop's latency stays one reference cycle, so it is not made here.

## Power

The logic's power is OpenSTA's report_power at the fast corner, with every net toggling 0.1 times a reference cycle, since activity propagated from the inputs adds up through the adder trees to hundreds of transitions a cycle. `python3 benches/flow_bench.py --record` writes it to flow/logic_power.txt, and the loop bench adds that figure to the analog supply power of its closed-loop run in the power row (printed as analog_power_mw, logic_power_mw and power_mw).

## Fault

The fault entry flow_hold_margin_sign writes the hold margin as -20 ps, a sign slip in flow/config.mk. Hold repair then stops 20 ps short of zero slack, and the synchroniser and short register-to-register paths leave the flow with negative hold slack, which the row flow_hold_slack catches. In the faulty run's clock-tree step, 32 endpoints had hold slack below -20 ps and were repaired only up to that margin.

## Plot

doc/plots/logic_layout.png is made by `$PYTHON_EXE benches/plot_logic_layout.py RUN --output doc/plots/logic_layout.png` (KLayout) from the final GDS of the run above.
