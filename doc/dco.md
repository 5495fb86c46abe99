# DCO and output driver

The DCO is a three-stage ring of 80-fin inverting stages, one of which is a NAND that holds the ring when en is low. Each ring node carries a fixed 27 fF load, a 5-bit binary coarse bank of switched capacitors and a 7-bit binary fine bank of pfet loads. The fixed load balances the range between the slow corner at band 0 and the fast corner at band 31. A higher code means more load and a lower frequency. The leaf cell dco contains 104 FinFETs and 15 bias resistors, and outdrv contains 8 FinFETs.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| dco | band0 to band4 | in | coarse code, band4 is the MSB |
| dco | fine0 to fine6 | in | fine code, fine6 is the MSB |
| dco | en | in | high runs the ring, low holds it |
| dco | clk | out | ring output to outdrv, through an isolating buffer |
| dco | div | out | ring output to the prescaler, through a second isolating buffer |
| outdrv | in | in | clk of the DCO |
| outdrv | out | out | clock lane (200 fF times cscale and the 1 fF times wscale output net, placed by analog_top) |

Every cell also has vdd and vss. Each code bit and en passes the DCO's own two inverters. The second inverter of a coarse bit is sized to the switch gates that it drives, so a coarse bit settles within about 100 ps of a bridge edge. The second inverter of a fine bit drives the source and drain of that bit's three loads, and has one fin for each 66 load fins from fine2 up (1, 1, 1, 2, 4, 8 and 16 fins), so the code nets of the fine bits settle alike and keep the binary weights. A rising fine net also charges the channels that form as it rises, and after a 20 ps input edge fine3 to fine6 cross half the supply within 80 ps at tt and 110 ps at ss, and reach 90% within 180 and 250 ps (the preset finder's deck with every fine bit stepped at 3 ns).

## Coarse bank

A coarse unit is an 11.2 fF capacitor on the ring node whose far plate is switched to vss by a 32-fin NMOS. Bit k contains 2^k units of both capacitance and fins, and the junction areas of the kit's devices scale with fins, so the binary weights hold at every corner. The switch RC of about 2 ps keeps the coarse step nearly independent of frequency.

Every far plate has a resistor to vdd, so an off plate sits at vdd with its switch junction reverse biased, and an on plate is held at vss by its switch. R times the switch fins is 2 MΩ, and a plate settles within 5 ns of a code change. Without the resistors a floating plate kept the charge of its last switching and moved the ring by two fine codes (the failure note on floating far plates). The resistors of the on bits draw a DC current from vdd, which is part of the supply power below. Each far plate carries its 0.15 fF wire load (times wscale). A fixed load on every plate takes about the same capacitance from each bit's step, so the steps across the major carries of the band code grow (bands 7 to 8, 15 to 16 and 23 to 24). Without more, the least overlap at ss_wire2 was 23.3%, between bands 15 and 16, against about 29% for the neighbouring pairs. The far plate of band k therefore also carries a pad of (2^k - 1) × 0.15 fF (times cscale), so the load outside each switch scales with the bit. The weights are then exact wherever wscale equals cscale, and at ss_wire2 the pair at bands 15 and 16 rose to 27.1% on the preset finder's deck. The pads added about 3% to the load at band 0, which took band 0 at ss_wire2 down to 6.14 GHz, so the fixed load was cut from 33.6 to 27 fF.

## Fine bank

A fine load is a pfet whose gate is the ring node and whose source and drain are the code net of its bit, with its body at vdd. With the bit high, source and drain sit at vdd and the pfet has a channel whenever the node is below vdd less its threshold, so its gate capacitance loads the ring. With the bit low, source and drain sit at vss, the pfet never turns on, and only its overlap and fringe capacitance remain. There is no far plate and no bias current, and the code nets carry their own wire load on the driver's side.

The weights are set by the fin count, 5.5 fins per code. fine1 to fine6 have 11 × 2^(k-1) fins (11 to 352), and fine0 rounds down to 5 fins, half a fin short. The size was set by the band step in fine codes at the slow corner (the failure note on the fine load sizing). The coarse capacitors scale with cscale while a MOS load does not, so the band step in fine codes H moves with the corner. At the band nearest 5 GHz it is 43 at ff, 62 at tt and 77 at ss. The tuning tables give 43 to 46 at ff, 65 to 69 at tt and 84 to 92 at ss and ss_wire2 over all bands, largest at the slow bands (estimates from the three-period table, which read a few codes high). A band hop moves fine by H, and H stays below the 95 codes that the hop allows. The fine span is therefore about 1.4 to 1.5 band steps at ss, 1.9 at tt and 2.9 at ff.

The ring's period is linear in the fine code within 0.31 of a code at every corner, measured on the carry runs below. The worst DNL, about 0.3 LSB, falls at the carries into fine1 to fine3. About 0.1 LSB of it is the half fin missing from fine0, and most of the rest is the frequency step at the low codes, which is about 10% above the end-point LSB because the frequency falls as the inverse of the load.

## Output driver

outdrv is a taper of four inverters (6/7, 20/23, 70/80 and 220/260 n/p fins) into the clock lane. The last stage's PMOS is a little wider so that rise and fall match on the 200 fF lane.

## Results

The dco bench runs every band with the fine bank empty and full, with clk driving outdrv into the lane and div driving presc45. At the band nearest 5.0 GHz it then runs the fine codes at either side of each major carry (2^k - 1 and 2^k) and the end points, 32 periods each, and fine 64 of the next slower band. benches/dco_dnl.py takes the LSB as the end-point span over 127 and prints the worst absolute DNL over the seven carries (fine_dnl_lsb) and the band step at fine 64 in those LSBs (band_step_codes). The bench takes 4.5 to 5 minutes a corner.

| Figure | tt | ss | ff | ss_wire2 | Limit |
|---|---|---|---|---|---|
| band 0, fine 0 (GHz) | 9.70 | 6.65 | 14.17 | 6.60 | at least 6.0 |
| band 31, fine 127 (GHz) | 2.16 | 1.34 | 3.53 | 1.34 | at most 4.0 |
| least band overlap (% of a band's fine span) | 44.3 | 26.9 | 60.8 | 26.7 | at least 20 |
| band nearest 5.0 GHz at fine 64 | 8 | 2 | 20 | 2 | |
| fine LSB near 5.0 GHz (MHz) | 4.23 | 5.27 | 3.45 | 5.20 | |
| worst fine DNL at that band (LSB) | 0.29 | 0.29 | 0.20 | 0.27 | |
| band step at that band (fine codes) | 62.0 | 76.6 | 43.4 | 75.8 | |
| DCO and buffers at 5.0 GHz (mW) | 1.59 | 0.96 | 2.79 | 0.96 | |

These come from `signoff sim signoff/akita.toml dco --corner X`, each corner in its own run, with the design as described here. The end-point LSB of the carry runs is 4.26, 5.35, 3.46 and 5.30 MHz at tt, ss, ff and ss_wire2. With the TDC steps of the tdc bench (6.93, 9.33 and 5.20 ps at tt, ss and ff, the ss step for ss_wire2) this gives g of about 0.48, 0.45, 0.54 and 0.45 TDC codes per reference cycle per fine code. The power at tt was 1.64 mW before the fine bank was rebuilt, and part of the difference is the bias current that the fine bank no longer draws. The preset finder (`benches/dco_presets.py --corner tt`) gives band 8, fine 87.13 and a local gain of -4.67 MHz per fine code at tt. The tuning curves at tt are in doc/plots/dco_tuning.png, made by benches/plot_dco_tuning.py from the tt run of the bench.
