# DCO frequency depended on the code history through floating far plates

With the codes set during the supply ramp, the preset finder's deck gave 4.99918 GHz at band 8, fine 88 at tt. The same deck started at band 16, fine 64 and switched to band 8, fine 88 at 1 ns gave 4.99068 GHz over the same rises (16 to 48), which is 2.1 fine codes slower. At ff the same test at band 21, fine 64 (switched from band 10) gave 4.89893 GHz against 4.89426 GHz, again 2.1 codes.

The far plate of a switched-off unit had no DC path, so its level was set by the charge left when its switch opened. With the codes set at power-up, the band4 plate on ring1 swung from 0.001 V to 0.616 V (mean 0.301 V), because the switch junction clamps it at vss and the plate settles above that clamp. After the switch from band 16 the same plate swung from -0.126 V to 0.502 V (mean 0.181 V). The junction and overlap capacitance of the 512-fin switch depends on that level, so the off capacitance of the unit, and the ring frequency, kept the history. The plate drifted back toward the clamp only through junction leakage, and from 36 to 56 ns after power-up the switched run was still 5.8 MHz below the power-up run. The plates of off fine units behaved the same way on a smaller scale.

Every far plate now has a resistor to vdd. An off plate sits at vdd with its switch junction reverse biased, and an on plate is held at vss by its switch. The resistor of a bit with k units is R/k, and R times the switch fins is 2 Mohm in the coarse bank and 8 Mohm in the fine bank. Both banks therefore keep exact binary weights. The leakage drop across the resistors is below 25 mV at ss. The resistance was chosen by the settling of the plates. With R times fins of 16 Mohm in both banks (R C about 6 ns coarse) the plates took more than 20 ns to settle, and over the finder's rises the frequency was still about 9 MHz below its final value, so the preset would have been off by more than two codes. At 4 Mohm and 3 Mohm in both banks the finder's rises were still up to 2.2 and 1.1 MHz off the settled value. At 2 Mohm in both banks the error was below 0.3 MHz, and the fine bank was then raised to 8 Mohm, which cuts its DC current by four and gave the same result. Lower resistance loads the ring, and at 1 Mohm the ring at band 8, fine 88 ran 2.3% faster than at 2 Mohm. Tying the resistors to the inverted code bit instead of vdd would remove their DC current, but with the resistors on that node the ring ran at 2.7 GHz after a code change, as if the coarse bank were held on. The 1-fin input inverter cannot pull that node up against the coarse resistors while the switches are still on, so the switches stay on.

After the fix, the band4 plate settles within 70 mV of vdd 1.6 ns after its switch opens and within 7 mV after 3.3 ns. A fine0 plate takes 2.5 ns and 4.9 ns. Across the finder's rises, the power-up run gives 5.17901 GHz and the switched run 5.17877 GHz at tt (0.06 codes), and both settle to 5.1791 GHz. A switch from band 8, fine 127 to fine 88, which opens fine switches, gives 5.17897 GHz. At ss the two runs at band 8, fine 88 agree within 0.01 MHz, and at ff the runs at band 21, fine 64 give 4.96146 GHz and 4.96136 GHz (0.05 codes). The bias resistors of the on units draw DC current from vdd. At band 9, fine 64 the settled supply power is 1.63 mW against 1.37 mW before the fix, and about 0.24 mW of the difference is that current. Because the off capacitance is lower at the reverse biased plate, the tt range moved from 9.82 to 10.40 GHz at band 0, and the code nearest 5 GHz moved from band 8 to band 9.

The preset finder at tt now gives band 9, fine 62.70 and a local gain of -4.10 MHz per code, and at band 9, fine 63 the power-up and switched runs agree within 0.1 MHz. The runs were the preset finder's deck (presc45 load on div, 4 ps steps, codes ramped with the supplies or switched at 1 ns) with the DCO alone at tt, ss and ff, and the dco bench with `signoff sim signoff/akita.toml dco` at tt, ss, ff and ss_wire2, which gave the figures below.

| Corner | fmax_ghz | fmin_ghz | overlap_pct | band_5ghz | lsb_mhz | power_mw |
|---|---|---|---|---|---|---|
| tt | 10.40 | 2.18 | 41.9 | 9 | 3.88 | 1.64 |
| ss | 7.01 | 1.33 | 43.4 | 3 | 5.95 | 0.99 |
| ff | 15.48 | 3.66 | 40.7 | 21 | 2.19 | 2.85 |
| ss_wire2 | 7.00 | 1.33 | 43.2 | 3 | 5.95 | 1.00 |

The fine bank was later rebuilt as pfet loads whose gates are on the ring nodes, which have no far plate and need no resistor (DCO and output driver, Fine bank). The coarse bank keeps its resistors, and its far plates now carry their wire load.
