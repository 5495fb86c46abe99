# Model transfer figures move with the fraction of the lock code

When the DCO model's straight fine law was replaced by the fitted bit weights and bend, the model bench at tt went from 10.83 MHz and 0.45 dB to 9.72 MHz and 1.30 dB, although the two laws give the same slope within 1% at the lock code. That was a first fit, whose single-bit runs took the span between the first and last edge. The final fit, with a line through every edge, gave 9.80 MHz and 0.89 dB in a second run. The model top was run again on the same tt fit with its fine law changed (`benches/model_bench.py --params FILE --corner tt`, Icarus only, dither seed 1):

| Fine law of the tt fit | trim_g | bandwidth_mhz | peaking_db |
|---|---|---|---|
| binary weights, no bend (the straight line) | 0.4717 | 10.831 | 0.446 |
| binary weights, fitted bend | 0.4814 | 10.284 | 0.800 |
| fitted weights, no bend | 0.4839 | 9.758 | 0.625 |
| fitted weights and bend | 0.4629 | 9.720 | 1.299 |

Dither seeds 2 to 4 gave 1.29 to 1.38 dB with the fitted law and seeds 2 and 3 gave 0.40 and 0.43 dB with the straight line, so the difference is not the noise of one seed. The excess sits at the lowest offsets, about +1.2 dB from 1.0 to 1.5 MHz against +0.4 dB.

The straight line alone does the same when every period of the tt fit is moved by 0.01, 0.02, 0.03 and 0.045 ps, which moves the lock code by 0.06 to 0.28 of a code: 8.91, 10.41, 11.54 and 10.54 MHz, and 0.37, 0.89, 0.99 and 0.83 dB. The cause is therefore where the integrator settles between two whole fine codes and not the law's slope. The DCO gets whole codes only, so in lock fine toggles between two codes in a pattern set by that fraction, and the pattern's slow parts are read by the transfer fit together with the modulation. This mechanism was not analysed further.

No fix was made in the model or the bench, and the figures are given as measured. The bandwidth and peaking rows of the model therefore lie closer to or further from their limits than a single run shows, by up to about 1.3 MHz and 0.6 dB at tt.
