# Logic: trim pairs at one speed at low g

The logic bench's case trim_g0p1080_f75 (g forced to 0.108 on the tt fit, integrator preset 72.75, N = 20) read g 8.67% low against the bench's 8%. The trim starts straight from the presets, so its closed spells also finish the pull-in, and the held integrator lay between 72.14 and 72.87 during the pairs, its fraction spread by the error feedback as intended. No pair touched either end of the TDC. The first pair, at one code, read 235 (g = 0.096). For 0.9, 1.1 and 1.3 codes a cycle the later steps would have been 37, 46 and 54 quarter codes, and every one was limited to the largest step of 32 quarters (8 codes). All six pairs therefore ramped at 0.86 codes a cycle, and each read low (g of 0.095 to 0.103), so their sum gave 0.0986.

At the same g the other three presets also ran every pair at 8 codes. Their pairs read 0.096 to 0.118, on both sides of the true g, and the sums came within 1.9%. At g = 0.132 the 0.75 preset ran at 8 codes too and read -0.5%, and at g = 0.12 it ran steps of 25, 31 and 32 quarters and read -0.7%. The cause is the one of the failure note on the uneven TDC bins. With one speed the pairs sample the same places in the bins, so their errors add instead of averaging out, and whether they add up high or low depends on the phase at which the pairs start. The limit held the 1.3 speed below its target wherever the first pair read g below 0.165, and all three speeds below 0.11.

A first reading below 402, the reading at which the 1.3 speed takes exactly 32 quarters, is now raised to 402. Below g = 0.165 the steps are then 22, 27 and 32 quarters, so the three speeds keep their ratio (0.59, 0.73 and 0.86 codes a cycle at g = 0.108). A first reading of zero or less, which used to take 8 codes for every pair, takes the same three steps. No step is larger than before, and from a reading of 402 up the steps are unchanged. In the logic bench on commit 51bbe2b the case read -4.15%, the 60 trim cases lay within -5.59% and +2.98%, and every case outside the trim printed the same line as on commit 5dde223.

A largest step of 12 codes was tried first (commit be0d1f7). It kept the speeds at 0.9 to 1.3 codes a cycle down to g = 0.108 and read g more closely. Over 56 trim cases at g from 0.09 to 0.22 and the four presets on the tt fit, run with the bench's own case code by a script outside the project, it read -4.3% to +2.0%, against -5.3% to +4.2% for the raised reading and -7.5% to +3.0% before. It needed a 9-bit step count and a wider division for trim_g, and a first reading far below the true g drove the pairs past the ends of the TDC. At g = 0.20 in tests/logic/tb_akita_sequence.sv the first pair read 0.098, six pairs were dropped, and the trim used all 12 attempts for five summed pairs, 253 cycles instead of 148. The raised reading was kept because it never steps faster than the earlier logic.
