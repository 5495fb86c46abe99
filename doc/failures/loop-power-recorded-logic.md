# Loop power added a recorded figure of the logic

The power row of the loop bench added 1.000 mW to the analog supply of its run, read from flow/logic_power.txt, which the flow bench had written from a flow run of commit c290e65 at the fast library (Design review of the architecture, finding U7). A change of the logic left the row as it was, and one bench took its figure from another's earlier run.

Fix: the loop bench reads no file of another bench, and flow/logic_power.txt and its reader are gone. Its power is the analog supply of the closed loop on transistors alone (the row power, at most 28 mW), since the logic runs in d_cosim. The logic's power is a row of its own (logic_power, at most 4 mW), from the flow bench's own run at the typical library.
