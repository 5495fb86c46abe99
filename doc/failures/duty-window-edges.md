# Duty bench: the window ran out of edges

In the first run of the duty bench over every seed at tt, the transient stopped 5.6 periods of 5.0 GHz after the window opened at 4.5 ns. Five whole periods need six rising edges, and the first of them can come up to a whole period after the window opens, so a run whose first edge fell late found only five. Seed 6 failed with "5 rising edges after 4.500 ns, 6 are needed", and the bench failed as a whole, as it must. The cause was the stop time of the bench, not the circuit. The transient now stops 6.5 periods after the window opens, which leaves room for a ring 2% slow, the most that the bench accepts. The run that showed it was `python3 benches/duty_bench.py --corner tt` with the 24 seeds.
