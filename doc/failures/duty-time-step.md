# Duty settling check against the time step

The first run of the duty bench at ff on the revised DCO (merge 5e9ff8d, `python3 benches/duty_bench.py --corner ff --out DIR`) failed at seed 9 with "duty moved by +0.118% over the window: not settled". The duties of single periods from 1.7 to 5.5 ns showed no drift but a steady ripple of ±0.06% to ±0.07%, whose rate differed from seed to seed (1/8 of the clock at seed 9, 0.29 at seed 10). The decks of seeds 9 and 10 were rerun by hand with maximum steps of 0.25 ps and 1 ps. The ripple fell from 0.12 to 0.14% peak to peak at 2 ps to 0.006% at 1 ps and 0.003% at 0.25 ps, and the mean of the window moved by at most 0.003% between 1 ps and 0.25 ps. The ripple was a beat of the 2 ps time grid with the clock period, not the circuit, and the check compared the first and last period of the window at different points of it.

The bench now integrates with a maximum step of 1 ps. The settling check and its 0.1% are unchanged. A seed takes about 1.6 times as long as with 2 ps steps.

A first attempt took the ripple for the prescaler's 8-period cycle and averaged 8 periods. It failed at seed 10 at ff with "duty moved by +0.126%", and it was reverted.
