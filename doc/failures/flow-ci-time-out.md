# Logic flow: CI ran out of time

The CI run of commit 2e91db9 did not finish within its 120 minutes. Its sign-off gave no flow figures: the flow bench had not finished after its 75-minute time-out, while the transistor benches ran beside it, and its log ends before the faults check, in which the fault flow_hold_margin_sign runs the whole flow again.

Cause: one flow run of that logic took 4,575 s of CPU time (outside CI, Logic flow, Results of that commit), against the 10 minutes of CPU that "Akita-forward architecture" (Verification) gives the flow bench. Synthesis gave 17,654 cells, and detailed routing took 3,361 s of it: about 14 minutes of CPU a pass over a block of that size, with 4,849 violations left by the first pass for the later passes to clear. The flow also took as many threads as the machine has cores, on top of the transistor benches' own processes. A third of the logic was the trim's choice of its next step, which tried all 28 steps with one product each (5,952 of the 13,906 cells of a generic Yosys synthesis), and that was also the path that forced abc's delay script.

Fix: the trim takes the next step from one short division a cycle after a pair, from registered inputs ("Logic", section Trim of g). Its outputs equalled the old module's in a random comparison of 9 million cycles in Icarus, and the logic bench printed the same figures. The flow maps with abc's area script, which now meets setup at the slow corner, and runs on two threads. Trial runs outside CI on two threads each: 4,575 s of CPU became 1,763 s (delay script, 2,356 s); detailed routing 1,309 s. Lower utilisation and density (30%, 0.45), cell padding of one site and a higher routing-layer adjustment changed the CPU time by less than the spread between runs, and were not taken. The flow still takes about three times that budget; the figures of the committed settings are in Logic flow, Results.
