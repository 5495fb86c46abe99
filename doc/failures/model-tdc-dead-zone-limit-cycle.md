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

## Fix proposed

The detector must give the loop a sign inside the zero code. One way is a mid-rise detector that splits code 0 by the early flop into ±½, with the gains doubled to keep g·Kp. A scratch run of three fractions with the decode changed to ±1 for code 0 (twice the proper step, not a design) moved the tones to 33 to 38 MHz at -38 to -41 dBc with 1.2 to 1.3 ps rms. A pseudo-random dither of the reference edge by the DTC of the fractional mode is another way. The logic and the decode were not changed here, and spur_any stays in the pending list.

## Second attempt: half a code added to the error in lock

In TRACK, LOCK and HOP the PI filter now takes the code plus half a code, with the two levels next to zero halved, so codes -1 and 0 give -1/4 and +1/4 ("Logic", Error in TRACK, LOCK and HOP). The error then changes sign once, at the threshold between codes -1 and 0, and the loop settles there with the code alternating between -1 and 0, half an LSB below the middle of code 0. The limit cycle left is the proportional step of g·Kp/4 LSB a cycle swinging round that threshold, at 19 to 56 MHz. Outside these states, and for the lock detector, the trim, the band-step readings, the band search and pull-in, the code is the integer code as before.

The fix proposed above split code 0 by the early flop. In the committed fits early's threshold lies below code 0 at every corner, so early is high throughout code 0 and in lock gives no sign that the code does not.

| Corner | code 0 at the TDC ports (ps) | early's threshold (ps) | below code 0 (LSB) |
|---|---|---|---|
| tt | 7.31 to 14.07 | -1.32 | 1.3 |
| ss | 10.83 to 19.48 | -1.15 | 1.3 |
| ff | 5.50 to 10.13 | -1.33 | 1.3 |
| ss_wire2 | 8.98 to 20.62 | -0.31 | 0.8 |

Three forms that use early were built and run before the one kept, with the same runs as below.

| Form | tt | ss | ff | ss_wire2 |
|---|---|---|---|---|
| code 0 split by early into ±1/2, other codes unchanged (not committed) | -43.3 dBc, 1.02 ps | not run | not run | not run |
| every code moved half a code towards early's side (commit 2889e50) | -44.4 dBc, 0.69 ps | -43.2 dBc, 0.89 ps | -44.5 dBc, 0.52 ps | -39.6 dBc, 1.08 ps |
| the same with the levels ±1/2 halved (the filter of commit fefef8e, run from a copy with its lines in another order) | -49.1 dBc, 0.41 ps | -49.2 dBc, 0.52 ps | -49.9 dBc, 0.34 ps | -46.0 dBc, 0.61 ps |

The first leaves codes -1 and 0 a step of 3/2 codes apart in lock. The third reached the spurs of the form kept, but its step at early's threshold, 1.3 LSB from the settling point, raised the model's bandwidth from reset to 12.163 MHz at tt and 12.260 MHz at ss_wire2, above the 12 MHz limit. The form kept does not read early.

### Runs

Every run is the spur part of the model bench alone, on the committed fits tests/cases/model_fit_*.txt: a script outside the project that calls benches/model/spurs.py's compile_bench and measure, as report_spurs does, with the gains that the trim of a model run from reset on the same fit chose (run_model of benches/model_bench.py, which the whole bench runs before report_spurs). Before is commit 6d63eb5, after is commit f5515bd, and commit bae81dc, whose products are formed another way, printed the same figures at every fraction and corner. The eight fractions took 8.5 to 10.5 s of Icarus CPU a corner before and 11.7 to 12.5 s after, on a machine shared with other runs, so the change adds about 3 s a corner to the model bench.

At tt (Kp = 305/1024, Ki = 296/65536):

| Fraction | 0.02 | 0.05 | 0.1 | 0.25 | 0.5 | 0.75 | 0.95 | 0.98 |
|---|---|---|---|---|---|---|---|---|
| before (dBc) | -55.9 | -27.7 | -27.3 | -25.2 | -57.0 | -32.3 | -25.7 | -27.8 |
| at (MHz) | 0.12 | 0.24 | 0.24 | 0.12 | 118.41 | 1.10 | 0.12 | 0.24 |
| before (ps rms) | 0.25 | 1.64 | 1.72 | 1.65 | 0.24 | 1.60 | 1.58 | 1.61 |
| after (dBc) | -54.6 | -55.2 | -54.5 | -54.4 | -49.5 | -53.8 | -56.2 | -55.4 |
| at (MHz) | 31.0 | 33.0 | 52.0 | 30.3 | 32.3 | 32.8 | 42.4 | 47.4 |
| after (ps rms) | 0.40 | 0.39 | 0.40 | 0.39 | 0.42 | 0.39 | 0.39 | 0.40 |

At ss (Kp = 324/1024, Ki = 314/65536):

| Fraction | 0.02 | 0.05 | 0.1 | 0.25 | 0.5 | 0.75 | 0.95 | 0.98 |
|---|---|---|---|---|---|---|---|---|
| before (dBc) | -28.3 | -26.2 | -27.4 | -34.6 | -23.5 | -23.7 | -28.1 | -50.8 |
| at (MHz) | 0.12 | 0.12 | 0.12 | 0.12 | 0.12 | 0.12 | 0.24 | 0.24 |
| before (ps rms) | 1.27 | 1.95 | 1.39 | 0.89 | 2.04 | 2.07 | 1.94 | 0.32 |
| after (dBc) | -49.4 | -50.4 | -53.0 | -52.7 | -49.2 | -52.0 | -50.0 | -49.2 |
| at (MHz) | 39.3 | 31.2 | 27.8 | 29.5 | 29.9 | 33.8 | 33.1 | 41.5 |
| after (ps rms) | 0.51 | 0.52 | 0.50 | 0.50 | 0.52 | 0.50 | 0.50 | 0.51 |

At ff (Kp = 258/1024, Ki = 250/65536):

| Fraction | 0.02 | 0.05 | 0.1 | 0.25 | 0.5 | 0.75 | 0.95 | 0.98 |
|---|---|---|---|---|---|---|---|---|
| before (dBc) | -58.1 | -31.9 | -34.6 | -30.9 | -29.8 | -30.4 | -31.8 | -33.6 |
| at (MHz) | 80.08 | 0.37 | 0.24 | 0.24 | 0.12 | 0.12 | 0.12 | 0.12 |
| before (ps rms) | 0.21 | 1.07 | 0.96 | 1.13 | 0.98 | 1.07 | 0.87 | 1.01 |
| after (dBc) | -49.9 | -57.2 | -57.4 | -57.6 | -58.9 | -57.0 | -57.8 | -50.0 |
| at (MHz) | 38.5 | 25.3 | 42.6 | 19.3 | 56.2 | 37.4 | 38.7 | 19.3 |
| after (ps rms) | 0.32 | 0.31 | 0.32 | 0.32 | 0.31 | 0.33 | 0.32 | 0.34 |

At ss_wire2 (Kp = 405/1024, Ki = 393/65536):

| Fraction | 0.02 | 0.05 | 0.1 | 0.25 | 0.5 | 0.75 | 0.95 | 0.98 |
|---|---|---|---|---|---|---|---|---|
| before (dBc) | -22.0 | -31.6 | -54.3 | -20.2 | -25.1 | -27.2 | -26.2 | -23.1 |
| at (MHz) | 0.12 | 0.12 | 0.24 | 0.12 | 1.34 | 2.44 | 0.12 | 0.24 |
| before (ps rms) | 2.38 | 1.14 | 0.32 | 3.05 | 2.92 | 2.91 | 1.70 | 2.71 |
| after (dBc) | -46.0 | -50.8 | -49.7 | -50.9 | -49.5 | -51.1 | -49.5 | -46.8 |
| at (MHz) | 37.2 | 38.2 | 31.4 | 33.9 | 32.7 | 40.9 | 29.2 | 37.1 |
| after (ps rms) | 0.58 | 0.58 | 0.59 | 0.59 | 0.61 | 0.59 | 0.58 | 0.60 |

The worst spur is now -49.5 dBc at tt, -49.2 at ss, -49.9 at ff and -46.0 at ss_wire2, and the worst deterministic time error 0.42, 0.52, 0.34 and 0.61 ps rms. The model run from reset on the same fits (run_model and report_model of benches/model_bench.py; ff on commit f5515bd, tt, ss and ss_wire2 on a copy of the work tree whose filter differed from it only by an unused early input and a width cast) gave, before and after:

| Corner | bandwidth before (MHz) | after | peaking before (dB) | after | lock time before (µs) | after |
|---|---|---|---|---|---|---|
| tt | 9.240 | 9.142 | 0.663 | 0.932 | 3.862 | 3.862 |
| ss | 10.246 | 10.321 | 0.613 | 0.709 | 3.806 | 3.806 |
| ff | 9.920 | 9.713 | 0.631 | 0.754 | 3.906 | 3.906 |
| ss_wire2 | 9.871 | 9.875 | 0.636 | 0.736 | 3.710 | 3.710 |

The peaking rises by 0.1 to 0.3 dB, within the 1.5 dB limit. The whole model bench, the signoff run of spur_any and the transistor loop were not run with this logic. The model has no device noise, so the spurs are those of a noiseless loop.
