# Duty window against the prescaler's ripple

The first run of the duty bench at ff on the revised DCO (merge 5e9ff8d, `python3 benches/duty_bench.py --corner ff --out DIR`) failed at seed 9 with "duty moved by +0.118% over the window: not settled". The duties of every period from 1.7 to 5.5 ns of that run showed no drift, but a steady ripple of ±0.06% that repeats every 8 clock periods. The same ripple is on clk inside the DCO, and the prescaler's output periods alternate between 800.9 and 801.1 ps, so presc45's load on the div tap repeats every 8 clock periods and pulls the ring. The bench compared the first and last of five periods, which sit at different points of that cycle, and read the ripple as drift.

The window now takes 8 whole periods for the mean, and the settling check compares the first period with the ninth, at the same point of the cycle, within the same 0.1%. The transient runs 4 periods longer (10.5 periods after the window opens), which adds about 14% to each seed's run. The limit of the check was not changed. Tests with an 8-period ripple, a drift under it and a step in the ninth period cover the new window.
