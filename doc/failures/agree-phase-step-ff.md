# Agreement at ff: the sub-LSB bits read light at fine 0

In the whole CI run of 5e2b5be the agree bench gave 22.14% for the phase step at ff against the row's 20%, while tt, ss and ss_wire2 passed. After the step the model's loop settled 4 to 5 ps further from zero than the transistors' and stayed there over the last ten compared cycles (cycle 25: -5.17 ps against -0.43 ps). The frequency step showed an offset of the same sign, 2.4 to 4.2 ps from cycle 10 on, but passed with 9.42%.

The divider intervals of the two transistor runs, set against the model's period at the fine and sub-LSB codes in force in each cycle, show the model's DCO 0.54 ps (phase step) and 0.81 ps (frequency step) a reference cycle fast on average, about 0.2 fine codes. At ff kp is 0.224 fine codes a TDC code, so the proportional path holds such an offset with about one TDC code of phase, and the integrator takes about kp/ki = 66 cycles to remove it, longer than the 28 cycles compared. A fit of the transistor intervals to the code bits gave sub-LSB weights of 0.18, 0.30, 0.59 and 1.25 codes, where the model had 0.12, 0.25, 0.55 and 1.12. The model bench read each sub bit at fine 0, but the loop holds the bank at fine 57 to 59. DCO runs with the bench's deck at band 19 and fine 58 read 0.160, 0.308, 0.621 and 1.228 codes, so at ff the bits weigh 10 to 38% more at the lock code than at fine 0. At tt, ss and ss_wire2 the two readings differ by at most 0.061 codes a bit.

Fix: the model bench reads the sub bits at the fitted law's code nearest 200 ps, against that code's own run with the bank off (commit 6951909, Model bench, Sub-LSB bank). Rerun alone against the transistor results of the CI run, the model side with these weights gave 9.01% and 3.42% at ff, 11.36% and 5.18% at tt, 5.36% and 5.93% at ss and 11.17% and 11.12% at ss_wire2 for the phase and frequency steps. The whole agree bench at ff on commit 6951909 then gave 9.03% and 3.41% from the same transistor responses (Agreement bench, Sub-LSB weights at the lock code).
