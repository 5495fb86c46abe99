# DCO band overlap too small at slow and cold

At the slow_cold crossing (ss, 0.665 V, -40 °C, passives +15%) the least overlap of two adjacent bands was 13.7% of a band's fine span, against the specification's 20%, and the band step at the band nearest 5.0 GHz was 95.3 fine codes, beyond the 95 that the band hop allows. The coarse step is set by designed capacitors and follows cscale, not temperature, so it stayed near 10% of the frequency. A fine load is a pfet that only has a channel while the ring node is below vdd less its threshold, and at ss the pmos_lvt threshold is highest at -40 °C. The loads then held a channel over less of the swing, and the fine span at band 0 fell from 14.4% at ss to 12.3% at slow_cold. The loads had been sized at ss, which is hot.

The fine bank now has 6.5 fins per code (fine0 6 fins, fine k 13 × 2^(k-1) fins), so it is 18% stronger against the coarse step. The bit drivers keep their fin counts, so fine2 to fine6 have one driver fin for each 78 load fins and still settle alike. The larger bank adds off-state capacitance at fine 0, which took band 0 at ss_wire2 from 6.60 to 6.43 GHz, so the fixed load was cut from 27 to 24.5 fF. The cell still contains 104 FinFETs.

| Figure | tt | ss | ff | ss_wire2 | slow_cold | fast_hot_low |
|---|---|---|---|---|---|---|
| band 0, fine 0 (GHz), before | 9.70 | 6.65 | 14.17 | 6.60 | 7.41 | 11.18 |
| band 0, fine 0 (GHz), after | 9.67 | 6.67 | 14.04 | 6.62 | 7.42 | 11.07 |
| band 31, fine 127 (GHz), before | 2.16 | 1.34 | 3.53 | 1.34 | 1.51 | 2.76 |
| band 31, fine 127 (GHz), after | 2.15 | 1.33 | 3.48 | 1.33 | 1.50 | 2.72 |
| least band overlap (%), before | 44.3 | 26.9 | 60.8 | 26.7 | 13.7 | 63.1 |
| least band overlap (%), after | 52.3 | 37.9 | 65.7 | 37.3 | 26.6 | 67.8 |
| band nearest 5.0 GHz, before and after | 8, 8 | 2, 2 | 20, 19 | 2, 2 | 4, 4 | 13, 12 |
| fine LSB at that band (MHz), before | 4.23 | 5.27 | 3.45 | 5.20 | 3.60 | 4.68 |
| fine LSB at that band (MHz), after | 4.87 | 6.09 | 4.24 | 6.04 | 4.15 | 5.81 |
| band step at that band (fine codes), before | 62.0 | 76.6 | 43.4 | 75.8 | 95.3 | 40.3 |
| band step at that band (fine codes), after | 52.5 | 64.9 | 36.8 | 64.2 | 80.7 | 33.9 |
| worst fine DNL (LSB), before | 0.29 | 0.29 | 0.20 | 0.27 | 0.25 | 0.25 |
| worst fine DNL (LSB), after | 0.27 | 0.26 | 0.21 | 0.26 | 0.24 | 0.26 |

At slow_cold the fine span at band 0 is now 14.2% and the step from band 0 to band 1 is 10.1%. The fine LSB at the band nearest 5.0 GHz rose by 15% at tt and ss, so g rises by the same share (from about 0.47 to 0.54 at tt, and the largest, at ss and N = 24, from about 0.61 to 0.70).

On the preset finder's deck with every fine bit stepped at 3 ns, fine2 to fine6 cross half the supply within 89 to 93 ps at tt and 119 to 124 ps at ss (80 to 84 and 105 to 109 ps before), and reach 90% within 192 and 282 ps (176 and 233 ps before).

The figures after come from `signoff sim signoff/akita.toml dco --corner C` for tt, ss, ff and ss_wire2 and `signoff sim benches/crossings/crossings.toml dco --corner C` for slow_cold and fast_hot_low, each run once from a copy of the project at commit 6dc099a with this schematic. The figures before are the CI run of commit 991340e at the sign-off corners and the crossing runs at commit 6dc099a. The model fits, the loop and model benches and the noise budget were not rerun with the new bank.
