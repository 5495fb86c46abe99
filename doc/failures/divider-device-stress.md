# Divider devices above the stress limit

The first divider bench runs with the stress measurement gave stress_v = 0.821 V at tt and 0.881 V at ff, against at most 0.81 V (`signoff sim signoff/akita.toml divider --corner X` at commit 551499a). Both are set by N4 of swallow_nand3, the load-state decode, from drain (tcb) to source (the stack node m1). When c1b falls while c2b is still low, m1 is left between two devices that are turning off, and the falling gate of N5 couples it down to -0.144 V at ff while tcb sits at vdd. The prescaler's dynamic nodes come close behind at ff: in the first stage of the TSPC divide-by-2, N19 sees 0.877 V between its stack node c_x1 and s1c, and in the first E-TSPC flop N2 sees 0.871 V between s1a and its stack node a_x.

The bench's 6 ps step reads the NAND3 peak about 0.01 V low (0.814 V against 0.826 V with 1 ps at tt and N = 16).

Not fixed. A fix must keep the NAND3 stack node from being coupled below vss and limit the swing of the dynamic nodes of presc45 at ff. Reordering the NAND3 inputs and a small device on m1 are possible ways, neither tried. The row divider_stress stays in the pending list.
