# DCO fine bank of MOS loads too weak at the slow corner

When the switched fine capacitors were replaced by MOS loads, the first sizing followed the old fine LSB at tt. The band step in fine codes then moved far more over corners than before, because the coarse capacitors scale with cscale while a MOS load does not, and a load's channel covers less of the ring swing where the threshold is high and the supply low. The slow corner is where the fine bank is weakest against the coarse step.

The loads were first compared on the preset finder's deck (DCO alone with outdrv and presc45, 4 ps steps, rises 16 to 48), each bit driven by its own inverter with fins in proportion to its load. The band step H is the frequency from band b to b+1 at fine 64 over the end-point LSB of band b.

| Load, fins per code | Corner, band | LSB (MHz) | H (codes) |
|---|---|---|---|
| nfet, source and drain on the inverted bit, 5 | ss, 3 | 2.97 | 121.9 |
| nfet, 5 | ff, 21 | 2.66 | 53.7 |
| pfet, source and drain on the bit, 5 | tt, 9 | 3.42 | 69.5 |
| pfet, 5 | ss, 3 | 4.03 | 87.2 |
| pfet, 5 | ff, 21 | 2.91 | 48.6 |

The nfet load was dropped, since its band step at ss is beyond 95 codes, the most that a band hop allows. The pfet load with 5 fins per code then went through the dco bench at tt, ss and ff. At ss the band step grows toward the slow bands, where the coarse switches no longer limit the coarse step, and the tuning table gave a least band overlap of 18.2% between bands 23 and 24, which misses the specification's 20%. The other figures of that run were 6.50 GHz at band 0, 1.33 GHz at band 31, an LSB of 4.65 MHz and H = 84.4 at band 2, and a worst DNL of 0.14 LSB. At tt and ff the overlap was 37.0% and 56.9%, with H = 68.4 and 48.9.

The loads now have 5.5 fins per code (fine0 5 fins, fine k 11 × 2^(k-1) fins). On the same deck at ss this gives H = 72.9 at band 2 and 88.3 at band 23, with an LSB of 5.14 MHz at band 2. The fine LSB at tt rises from about 3.8 to 4.3 MHz, and g stays below 0.6 at every corner with the measured TDC steps (the figures of the final cell are in DCO and output driver, Results). The runs that showed it were the preset finder's deck at tt, ss and ff for each load, and `signoff sim signoff/akita.toml dco` at tt, ss and ff with 5 fins per code.
