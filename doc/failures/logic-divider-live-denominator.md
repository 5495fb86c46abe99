# Logic: the smaller divider read the denominator after its start

The first form of the divider with a fixed 16-bit divisor and a shifting remainder gave quotients that differed from the earlier divider's after the first bit in the random comparison of tests/logic/tb_divider_compare.sv (217,380 of 400,000 compares in 200,000 cycles), while a division of 1000 by 7 and one of 40,081,343,296 by 16,610 with the inputs held gave the same quotients as the earlier module.

Cause: the earlier divider captured the denominator, shifted into its 41-bit divisor register, at start. The new one took it from the input at every step, and the comparison changes every input every cycle, as the sequencer does when it leaves SEARCH or GAIN (the divider's denominator is then the next state's).

Fix: the divisor is captured at start in a 16-bit register. The comparison then passed over 2 million cycles, and over the runs of `make logic-compare` (Logic flow, Logic size).
