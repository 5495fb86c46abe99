# Logic: the fine H reading ran out of the TDC range

The first fine reading alternated the band step with the rest of the coarse H for 8 pairs. With the coarse H 1.5 codes off at g = 0.5, the phase moved 6 codes over the 16 cycles on top of the 5-code swing of each step, every attempt saturated, and the coarse value was kept. It also waited for e within 0..2, which a settled loop sitting at -1 did not reach for 80 cycles. The run that showed it was the N = 20, phase 2 case of tests/logic/tb_akita_sequence.sv, which lost lock after the measurement and locked only after a second search. The reading now uses 4 pairs and starts with e within -1..2 (upward) or -2..1 (downward).
