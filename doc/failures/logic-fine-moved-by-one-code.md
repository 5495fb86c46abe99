# Logic: one TDC code of -2 or +1 moved fine in lock

The PI filter kept fine while its target, the integrator with the proportional term, lay 2.5 to 12.5 units up the sub-LSB bank, and otherwise set fine to round(target) - 1, which left the target 3.25 to 9.75 units up. A code of -2 or +1 swings the target by 1.5·Kp·6.5 units, 4.07 at the ss_wire2 fit's trimmed Kp of 427, so near either end of that range one such code moved fine and the opposite code moved it back. Each move lands on the fine bank's weight errors, which the logic does not know ("Design review", Review of the DCO revision, W4). The logic bench's swing case, codes of -2 and +1 in turn through the whole window at the ss_wire2 fit's gains, counted 435 fine moves in 515 cycles with the integrator inside the window on the filter of commit 92bed08 (`python3 benches/logic_bench.py` with the swing case alone, on a copy of that commit with the new bench).

The first change judged the window on the integrator alone and clipped the proportional term at the bank's ends. It failed `make logic-override`. A constant code of +3 or -3 lost all of its proportional step beyond the bank, so the code the DCO saw stayed up to 2 codes from the filter's I + Kp·e' for 20 cycles, and a large error in TRACK would have been corrected by the integrator alone. With a still integrator half a code above a whole one and Kp = 0.66, the move put the integrator 3.25 units up the bank, and the codes -1 and 0 of lock with the feedback's swing drove the bank to 0.

The filter now judges the window on the integrator alone, and a move puts the integrator 4.25 to 10.75 units up, about the bank's middle. The bank carries the proportional term, clipped to its ends, while the target lies within -2 to 17 units, and beyond that fine is set on the target, so a large error keeps its proportional step. The swing case then counts no move inside the window, and logic-override passes ("Logic", section Recentring on the integrator).
