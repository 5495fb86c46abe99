# Logic: trim pairs read the same spots of the uneven TDC bins

Every trim pair after the first ramped at one speed, about 0.85 codes a cycle. Each pair therefore sampled the same places in the fitted TDC's bins, whose widths alternate from stage to stage, and the errors of the pairs added instead of averaging out. The logic bench read g within -7.4% and +8.0% of the model's g. The pairs after the first now ramp at about 0.9, 1.1 and 1.3 codes a cycle in turn, all set from the first pair's reading, and a step cut after a clipped pair stays cut for the later pairs. The worst trim error of the logic bench dropped to -4.67%.

The new speeds moved the loop's state at the start of the H reading, and tests/logic/tb_akita_sequence.sv failed at N = 24, phase 1 with H read as 72 for 74.04. The trim was not at fault there, since g was read 0.5% high. The coarse reading gave 72, and all 4 fine readings started at e = -1 and saturated. Near the middle of the fine range each band cycle moves e by about g·(H - 64), 6 codes there, in one direction, so a zigzag that starts on the side it moves towards runs off the end of the line, and the coarse value was kept. Each of the two RTL changes alone also failed one or two other cases in the same way. The fine reading now takes the own-band cycle first when it starts on that side, so the zigzag spans its start and the far side of zero. Of the 69 fine readings of that bench, 2 saturate, and each was repeated with success.
