# Logic: no lock after the trim from both presets, slip baseline caught before the counts settle

With band_override and integrator_override high and gain_override low, `make trim-tt` trimmed g to 0.5239 (kp 322/1024, ki 312/65536) and then tracked for 89 cycles with e at 0 or +1, but locked never rose. The loop deck's reference gives one edge at 1.05 ns to start the logic and then runs at 250 MHz from 13.92 ns, lined up with the divider. The divider gives a start-up pulse at 1.92 ns, which the falling edge at 3.05 ns samples. The synchronised divider count is first nonzero at the edge of 17.92 ns, where it still reads that single pulse, so the baseline of reference edges less divider edges is taken as 1. At 21.92 ns the count has caught up with the three divider edges of the pause and the difference is -1. It stays at -1, two below the baseline, so the slip output is high at every edge and lock_detect sees a fault at every edge of TRACK. The same count sequence is read from the waveforms of the tt loop run with gain_override high (the sign-off loop bench's run folder). On a reference that runs from its first edge, the same start-up pulse gives a correct baseline.

The fault is reproduced without transistors by tests/logic/tb_akita_trim_lock.sv (`make logic-trim-lock`), which drives akita_logic from the same presets with a behavioural DCO, divider and TDC, the divider's start-up pulse and the deck's paused reference. On the logic of commit 21c8baf all 231 tracked cycles read a slip and lock is never declared. With `+continuous` the reference runs from its first edge and lock is declared at cycle 202.

The fix re-takes the count difference on a fault in TRACK, LOCK or HOP when both presets are set, as every fault already does without them. A slip still clears locked and sets lock_lost, and lock again needs 32 quiet codes. With the fix the testbench reads one slip, at the first edge of TRACK, and lock is declared at cycle 202 with either reference.
