# Logic: the sub-LSB bank's drive missed the half period after word

The TDC word is launched by the retime flops on the falling edge of ref_clk and reaches the logic 100 ps later, so everything from word to a register of the filter must settle within the rest of half a reference period (about 1.9 ns, with the 5% derate and the 50 ps setup margin of the flow). Before the DCO revision the longest such path ended at fine and met it by 0.109 ns in the CI run of 919dec0.

The bank's drive put its whole chain behind that path: the decode, kp times the code (a multiplier), the target, the window test, the choice of fine, the offset above it, its 13/2 scaling, the second-order error feedback with its dither, the quantizer's clip and the limited error. In the whole .ci/run of commit 5e2b5be the flow's synthesis gave 9,900 cells and the repair after CTS ended at -779 ps of setup slack on core.filter.error_1 (-835 ps before it), with 66 endpoints failing. The repair loop ran for 1,183 s, global routing's repair for 29 minutes, and the flow bench did not finish within its 75 minutes, so the rows flow_violations, flow_setup_slack, flow_hold_slack and logic_power gave no figure. Neither the logic's helper runs nor the merges had run the flow on the new filter.

## Fix

The filter was rewritten with the same function, checked by tests/logic/tb_pi_filter_compare.sv against the previous RTL kept as tests/logic/reference/pi_filter_reference.sv (make logic-compare):

- everything that does not depend on the code is formed from the registers first (the target less the reference code, the feedback terms with their dither);
- the offset above the new fine code is picked among values formed side by side (the offset above the kept code, the fraction of a recentred target, and the two ends), instead of a subtraction after the choice of fine;
- the quantizer's error inside the bank is its remainder less the dither, with the two ends formed beside it.

Runs of the flow to its floorplan (`flow/run_flow.sh RUN floorplan`) gave a worst setup slack at the floorplan of -908 ps on commit 5e2b5be (the CI run's own report), -471 ps with these three changes. abc's delay script (ABC_AREA 0) with them gave -343 ps. A table of kp's multiples of the codes -8 to 8, selected by the code in place of the multiplier, gave -457 ps (commit 6f6d591) and was taken out again, since it added area for 14 ps. The worst path now starts at the edge counter's count captured on the falling edge of ref_clk and runs through the extended phase detector into the filter, so the phase detector is part of the half-period path too. The slack is not closed: the next attempt is to take the bank's quantizer out of the half-period path (the offset registered on the rising edge and the bank's code formed in the next half period, which the codes' output constraint allows) with the agree bench's model start following the moved state, or a shorter phase detector. No whole flow or CI run was made on the rewrite.
