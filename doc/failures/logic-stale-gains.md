# Logic: trimmed gains taken from the old 1/g

Kp and Ki were first computed from the 1/g register in the same edge that loaded it, so they were taken from its reset value and came out zero. The loop then ran open after the trim and never locked. The run that showed it was the first run of tests/logic/tb_akita_sequence.sv. The gains are now computed from the divider's quotient as it is stored.
