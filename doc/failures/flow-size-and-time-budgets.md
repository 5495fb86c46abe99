# Logic flow: the size and CPU budgets were missed after the arithmetic shrank

After the divider, the band-step meter and the trim were restructured, the flow run of commit a6124c6 (Logic flow, Results) gave 8,646 cells after synthesis against the 6,000 of the size row, and used 1,797 s of CPU time against the 15 minutes that "Akita-forward architecture" (Verification) gives the flow bench. The route was clean and setup and hold were met at both corners.

Cause: the three modules took about 2,200 of the 8,646 cells. The flow's synthesis of akita_top with all three as black boxes has 6,460 cells, so no form of these modules brings the logic under 6,000. abc's area mapping for the asap7 cells also counts its inverters: every asynchronous-reset flop (DFFASRHQNx1) has only an inverted output. The flow's time follows its cells: detailed routing took 1,237 s, mostly its first two passes over the whole block (757 s), and pin access ran twice (in global and in detailed routing, 113 s and 117 s).

Fix: none yet. The cells left are in the PI filter, the sequencer with its counters and the register block (Logic flow, Logic size), which the size row still needs reduced. The flow's settings that were tried are in Logic flow, Results.
