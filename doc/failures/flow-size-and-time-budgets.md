# Logic flow: the size and CPU budgets were missed after the arithmetic shrank

After the divider, the band-step meter and the trim were restructured, the flow run of commit a6124c6 (Logic flow, Results) gave 8,646 cells after synthesis against the 6,000 of the size row, and used 1,797 s of CPU time against the 15 minutes that "Akita-forward architecture" (Verification) gives the flow bench. The route was clean and setup and hold were met at both corners.

Cause: the three modules took about 2,200 of the 8,646 cells. The flow's synthesis of akita_top with all three as black boxes has 6,460 cells, so no form of these modules brings the logic under 6,000. abc's area mapping for the asap7 cells also counts its inverters: every asynchronous-reset flop (DFFASRHQNx1) has only an inverted output. The flow's time follows its cells: detailed routing took 1,237 s, mostly its first two passes over the whole block (757 s), and pin access ran twice (in global and in detailed routing, 113 s and 117 s).

Fix: in part. The band search at the range ends, HOLD's direct reset and the band-step estimate later raised the count to 10,095 (commit cf3199d). Kp and Ki summed from the quotient bits during the division, one product of the step count for both divisions after the trim, and flops held inverted where one flop copies another brought it to 9,245 at commit 848eb11, whose flow run used 2,344 s of CPU time on a loaded machine against 2,941 s for commit cf3199d (Logic flow, Results). Neither budget is met. Most of the rest is arithmetic that the sequencer needs within one cycle of an event, and the products and the forms that were tried are listed in Logic flow, Logic size. The flow's settings that were tried are in Logic flow, Results.
