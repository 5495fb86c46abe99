# Lock hold fails when the target sits on a whole fine code

With the fits of the fitted fine law, the logic bench gave failures 1 of 321 cases: lock_ss_n23_p7 locked in 4.08 µs at band 1 and fine 37, and the TDC code then reached -3 within the 32 held cycles, where the check allows ±2. The other seven start phases at N = 23 passed with a peak of -2.

A trace of the case (the bench's own image with a module that prints each reference edge) shows how. The target period at N = 23 lies within a few hundredths of a code of fine 37, so the phase hardly drifts at that code. After the trim the loop sits at fine 37 with a code of -2 for about 50 cycles while the integrator falls from 37.81 by Ki·2 a cycle, and lock is declared in that time. Kp·e for e = -2 is 0.71 of a code, not enough to take the rounded code to 36 until the integrator is below about 37.2. The phase meanwhile creeps into code -3, where fine drops to 36 for two cycles and the code returns to -2, and the held-cycle check sees the -3.

The straight fine law does the same at other fractions of the same fit. The ss fit's N = 22 to 24 cases run with binary weights and no bend, and every period moved by 0.01 to 0.06 ps, failed 0, 0, 1, 6, 1 and 0 of the 24 cases, all at N = 23 with a peak of -3. The fitted law moved the ss lock point at N = 23 into that range, and a transistor loop can sit there as well.

The cause is a dead zone of the rounded fine code: with a target on a whole code, a phase error of two codes was removed by the integral path alone, at Kp/Ki = 66 cycles, and lock could be declared before it was. The fix is in the PI filter: in lock (states TRACK and LOCK) the fine code carries the filter's fraction to the next cycle by first-order error feedback, so its mean follows the integrator plus Kp·e and the proportional path acts on any error. Outside lock, and in the first cycle of a held reading, the code is still rounded, so the trim and band-step readings are unchanged. With the fix the logic bench on the same fits gave failures 0 of 321 cases, unknown outputs 0 (a run of benches/logic_bench.py on the working tree). The rounding error now reaches the DCO high-passed, (1 - z^-1) e, which the noise budget's rounding term follows.
