# Spurs at any offset: a slow limit cycle inside the TDC's zero code

With the sub-LSB bank in the logic and the DCO, the model in lock still shows tones of -25 to -30 dBc at 0.12 to 0.37 MHz at seven of the eight settled fractions, and up to 1.65 ps rms of deterministic time error. The row spur_any asks for -40 dBc.

In the whole model bench at tt on commit 6d63eb5 (`python3 benches/model_bench.py --corner tt --out DIR`), with the fitted sub-LSB weights (a unit of 0.1535 fine codes):

| Fraction of the load step | 0.02 | 0.05 | 0.1 | 0.25 | 0.5 | 0.75 | 0.95 | 0.98 |
|---|---|---|---|---|---|---|---|---|
| largest spur (dBc) | -49.8 | -27.7 | -29.7 | -25.6 | -28.9 | -26.3 | -25.7 | -25.5 |
| at (MHz) | 0.49 | 0.12 | 0.37 | 0.12 | 0.12 | 0.12 | 0.12 | 0.12 |
| time error, 100 kHz to 100 MHz (ps rms) | 0.28 | 1.56 | 1.35 | 1.58 | 1.18 | 1.65 | 1.57 | 1.61 |

An earlier run of the spur part alone (benches/model_bench.py report_spurs) on the committed tt fit of the time, with the nominal sub-LSB weights, the gains Kp = 305/1024 and Ki = 296/65536 of the tt trim in the CI run of 30fc301, on commit 532d840 before the DCO revision was merged, gave the same picture:

| Fraction of the load step | 0.02 | 0.05 | 0.1 | 0.25 | 0.5 | 0.75 | 0.95 | 0.98 |
|---|---|---|---|---|---|---|---|---|
| largest spur (dBc) | -55.9 | -27.7 | -27.3 | -25.2 | -57.0 | -32.3 | -25.7 | -27.8 |
| at (MHz) | 0.12 | 0.24 | 0.24 | 0.12 | 118.4 | 1.10 | 0.12 | 0.24 |
| time error, 100 kHz to 100 MHz (ps rms) | 0.25 | 1.64 | 1.72 | 1.65 | 0.24 | 1.60 | 1.58 | 1.61 |

The same runs on the logic before the bank (first-order feedback on whole fine codes, commit aa1328c) gave -30.4 to -35.1 dBc and 1.0 to 1.5 ps rms.

## Cause

The TDC reads zero over a whole LSB (6.9 ps at tt) around zero phase error. With the bank the DCO's frequency can be set finer than the loop can see, so the phase drifts inside the zero code with no correction until it crosses a threshold. The code of ±1 that follows moves the integrator by Ki, which leaves a frequency error of Ki·g TDC LSB a cycle the other way, and the phase drifts back across the zero code. In the trace of the earlier run at the fraction 0.25 the code is 0 for 387 to 707 cycles between single codes of ±1, and the time error swings by about one LSB peak to peak. The cycle's rate, about f_ref·Ki·g/2, is 0.1 to 0.3 MHz. A longer settling of 6,000 cycles gave the same tones at 0.05, 0.25 and 0.75, so it is not a transient. The first-order feedback on whole codes moved the fine code every few cycles, which kept the phase crossing the thresholds. The model has no device noise, and neither does the transistor deck. At the fractions 0.02 and 0.5 of the earlier run the code was 0 in every one of the 2,048 recorded cycles, so there the integrator happened to settle close enough to the needed frequency that the phase did not reach a threshold within the record.

## Fix, not made

The detector must give the loop a sign inside the zero code. One way is a mid-rise detector that splits code 0 by the early flop into ±½, with the gains doubled to keep g·Kp. A scratch run of three fractions with the decode changed to ±1 for code 0 (twice the proper step, not a design) moved the tones to 33 to 38 MHz at -38 to -41 dBc with 1.2 to 1.3 ps rms. A pseudo-random dither of the reference edge by the DTC of the fractional mode is another way. The logic and the decode were not changed here, and spur_any stays in the pending list.
