# Logic: the sub-LSB bank's drive missed the half period after word

The TDC word is launched by the retime flops on the falling edge of ref_clk and reaches the logic 100 ps later, so everything from word to a register of the filter must settle within the rest of half a reference period (about 1.9 ns, with the 5% derate and the 50 ps setup margin of the flow). Before the DCO revision the longest such path ended at fine and met it by 0.109 ns in the CI run of 919dec0.

The bank's drive put its whole chain behind that path: the decode, kp times the code (a multiplier), the target, the window test, the choice of fine, the offset above it, its 13/2 scaling, the second-order error feedback with its dither, the quantizer's clip and the limited error. In the whole .ci/run of commit 5e2b5be the flow's synthesis gave 9,900 cells and the repair after CTS ended at -779 ps of setup slack on core.filter.error_1 (-835 ps before it), with 66 endpoints failing. The repair loop ran for 1,183 s, global routing's repair for 29 minutes, and the flow bench did not finish within its 75 minutes, so the rows flow_violations, flow_setup_slack, flow_hold_slack and logic_power gave no figure. Neither the logic's helper runs nor the merges had run the flow on the new filter.

## Fix

The filter was rewritten with the same function, checked by tests/logic/tb_pi_filter_compare.sv against the previous RTL kept as tests/logic/reference/pi_filter_reference.sv (make logic-compare):

- everything that does not depend on the code is formed from the registers first (the target less the reference code, the feedback terms with their dither);
- the offset above the new fine code is picked among values formed side by side (the offset above the kept code, the fraction of a recentred target, and the two ends), instead of a subtraction after the choice of fine;
- the quantizer's error inside the bank is its remainder less the dither, with the two ends formed beside it.

Runs of the flow to its floorplan (`flow/run_flow.sh RUN floorplan`) gave a worst setup slack at the floorplan of -908 ps on commit 5e2b5be (the CI run's own report), -471 ps with these three changes. abc's delay script (ABC_AREA 0) with them gave -343 ps. A table of kp's multiples of the codes -8 to 8, selected by the code in place of the multiplier, gave -457 ps (commit 6f6d591) and was taken out again, since it added area for 14 ps. The worst path now starts at the edge counter's count captured on the falling edge of ref_clk and runs through the extended phase detector into the filter, so the phase detector is part of the half-period path too. These three changes did not close the slack, and no whole flow or CI run was made on them.

## Second fix

Four changes took the rest of the path out of the half period, without a change to the loop's function cycle by cycle (make logic-compare, "Logic", section Timing after word):

- the bank's offset above the new fine code is registered at the edge, and the quantizer, the error feedback and the dither form fine_sub from it in the half period after the edge, with the errors and the LFSR registered at the next edge. fine_sub was added to the codes' output constraint, which it had been missing, so its settling is timed against the 2 ns of the other codes;
- the detector compares the falling-edge count with the reference count and with the rising-edge count in Gray code, and converts the count to binary only for the sign of a slip, as a prefix tree instead of a chain;
- the band-step meter registers the fine reading's last code and takes its product in RESULT, so its step is written one edge later, together with done. Outside the meter the step is read only with done. The meter's compare reference was changed the same way by hand;
- the TDC decode sums its count of ones as a balanced tree.

Each row below is `flow/run_flow.sh RUN floorplan` on a tree of commit f1d0f7f with the changes named, up to the committed ones, and the worst setup slack at the slow corner from the floorplan's report. The ref_clk column is the worst slack of the ref_clk path group, read with report_checks on the floorplan's database. The other column is the worst slack of the whole report, which is set by the recovery check of the loop's reset from HOLD (regs.hold, clocked by bus_clk) at the div_clk flops of the edge counter wherever it is below the ref_clk figure.

| Tree | Cells after synthesis | Worst ref_clk slack (ps) | Worst slack (ps) |
|---|---|---|---|
| the three changes of the first fix (this note, above) | 10,030 | -470.81 | -470.81 |
| bank's offset registered | 10,161 | -22.89 | -22.89 |
| and the prefix-tree conversion | 10,325 | -9.89 | -9.89 |
| and slip and late compared in Gray code | 9,850 | +51.14 | +6.36 |
| the same with abc's delay script (ABC_AREA 0) | 10,450 | +267.33 | -2.68 |
| and the meter's fine product in RESULT | 9,765 | +114.27 | -0.05 |
| and bank_offset cleared outside the bank's states (commit 0c549b0) | 10,085 | +51.85 | -5.21 |
| the same with abc's delay script | 10,797 | +285.30 | -9.10 |
| and the balanced-tree decode (commit 46af71f) | 10,174 | +112.65 | -5.21 |

The delay script gave the widest margin for 6% more cells, and the area script was kept, since the flow's time follows its cell count. The margin of the area script moves by about 60 ps with small changes of the RTL, as the two rows of commit 0c549b0 and the row before them show. A generic Yosys synthesis (`make logic-synth`) gives 9,142 cells on commit 4d57245 against 9,087 on commit f1d0f7f.

The recovery check of the reset from HOLD lies within about 10 ps of zero in every row, and it was 36 ps in the run of the first fix. HOLD asserts the loop's reset directly, and the reset is released only through its two ref_clk synchroniser flops (regs.hold_sync), whose path to div_clk is a false path of the SDC, so the bus_clk path times a release that never comes from it. No exception was added for it here. After CTS, with the clocks propagated, the same check had +654 ps on the routed block of the run below.

The later bank code costs the loop a delay in the bank alone of at most the 2 ns of the output constraint, a phase lag of at most 7.2° at the loop's 10 MHz bandwidth on the part of each correction that the bank carries (1.28 ns and 4.6° on the routed block of the run below). No simulation includes it, and fine_sub's bits can change more than once while they settle ("Logic", section Timing after word).

The whole flow bench, `python3 benches/flow_bench.py --run RUN` on commit 46af71f on two threads outside CI, with one other session's runs on the machine, gave the floorplan's figures of the last row, a worst setup slack of +54.69 ps after CTS (6 s of setup repair, against 1,183 s in the CI run of 5e2b5be) and +46.37 ps after global routing (33 s of repair), no route violations after four passes of the detailed router, setup slack of +0.1197 ns (slow) and +0.5946 ns (fast) and hold slack of +0.0421 ns and +0.0207 ns on the routed block, 0.826 mW at the typical library (0.759 mW slow, 1.080 mW fast), 10,174 cells after synthesis and 12,059 after the route. It used 2,576 s of CPU and 1,435 s of wall time, of which detailed routing took 931 s and global routing 190 s.
