# Loop bring-up

The loop was first closed on behavioural blocks and then with every analog block as transistors. Between the two, the behavioural blocks are replaced by transistor blocks one group at a time at tt, to show where a lock problem enters. The decks and the runner are test material in tests/behavioural/swap and are not part of the product.

| Step | Transistors | Behavioural | FinFETs |
|---|---|---|---|
| A | dco, outdrv with the clock lane (200 fF·cscale and 1 fF·wscale) | divider (d_fdiv by 20), TDC, retime, reference | 112 |
| B | dco, outdrv with the clock lane, divider (P = 5, S = 0) | TDC, retime, reference | 303 |
| C | every analog block | none | run by the loop bench |

## Setup

The logic runs in d_cosim. Its band, fine, dco_en, p and s outputs reach the transistor blocks through dac_bridges with 20 ps edges. In step A the div output of the DCO feeds the behavioural divider through an adc_bridge at vdd/2, and in step B div_clk of the transistor divider feeds the start input of the behavioural TDC the same way. The behavioural TDC has 8 ps stages. Every bridge delay is 1 ps. The reference is a PWL source with 1 ps edges into an adc_bridge, since it drives only XSPICE blocks.

The presets are those of the preset finder at tt: band 8 and fine 87.783, with 3.80 MHz a fine code. The gains are Kp = 0.165/g = 0.4342 and Ki = 0.0025/g = 0.006579, with g = 3.80 MHz / 5.0 GHz × 4 ns / 8 ps = 0.38. Each step first runs a probe with the reference held after the edge that loads the presets, and places the next reference edge 64 ps (8 LSB) after a divider edge. The closed loop then runs 40 reference cycles. The models are 7nm_TT.pm at 25 °C with vdd = 0.7 V and cscale = rscale = wscale = 1, the supply ramps from 0 over 50 ps, and the transient is `tran 1p STOP 0 4p uic` with trap integration.

The loop is locked when every TDC code of the last 16 cycles is within ±2 and no cycle slipped. A slip is excluded when the output gives exactly 16·N DCO cycles between the first and last judged reference edges and every judged divider edge lies within one DCO period (200 ps) of its reference edge.

## Running

```
make netlists cosim
python3 tests/behavioural/swap/run_swap.py
```

The runner finds the presets, runs steps A and B side by side (one ngspice process each), and prints the figures below. `--step a` or `--step b` runs one step. `--presets FILE` takes the dco_presets.json of an earlier preset finder run at tt instead of a new search, and `--cycles` sets the length of the closed loop. Each step runs in build/swap/a or build/swap/b, which holds the decks, logs, waveforms and akita_logic.trace. The runner exits non-zero when a run does not finish or a step does not lock.

## Results

The runs were made with `--presets` on the result of a preset finder run into build/swap/presets.

| Figure | Step A | Step B |
|---|---|---|
| Free-running DCO before the loop closes, fine 88 | 4.9921 GHz | 4.9920 GHz |
| First TDC code | +8 | +7 |
| Judged TDC codes | -3 to -2 | -3 to -2 |
| DCO cycles in the judged window | 320 of 320 | 320 of 320 |
| Largest divider lead in the judged window | 23.0 ps | 17.7 ps |
| Locked | no | no |
| Settled mean fine code (preset 87.783) | 86.188 (-1.60) | 86.125 (-1.66) |
| Supply power, DCO and lane (and divider in B) | 2.05 mW | 2.07 mW |
| CPU time, closed loop and probe | 94.3 s and 8.7 s | 278.5 s and 27.7 s |

Neither step slips a cycle, and both come within ±2 by the fifth cycle from a first code of +8 (A) or +7 (B). Both stay at -2 to -3 at the end of the run, because the DCO in the loop runs about 1.9 fine codes slower than the preset finder measured and the integral path has not removed that offset in 40 cycles. The offset comes from the code history, because the finder sets its codes during power-up while the loop loads them from the reset codes afterwards. That failure and the runs that showed it are described in the failure note on the DCO preset offset in the loop deck. Since the same history applies to the full transistor loop, the loop bench is expected to show the same offset. Step B adds nothing to it, so the transistor divider is not the cause.

## Not run

Step C, the full transistor loop, is run by the loop bench and was not rerun here. No corner other than tt was run, and no run longer than 40 cycles finished, so lock after the integrator has removed the offset is not shown.

## Results after the DCO fix

After these runs the DCO's banks were given bias resistors on their far plates, which removed the code history (the failure note on floating far plates). Steps A and B were then run again at tt with `python3 tests/behavioural/swap/run_swap.py`, with new presets from the preset finder (band 9, fine 62.70, -4.10 MHz a code) and g = 0.410 for the 8 ps behavioural TDC.

| Figure | Step A | Step B |
|---|---|---|
| Free-running DCO before the loop closes, fine 63 | 4.99954 GHz | 4.99945 GHz |
| First TDC code | +8 | +7 |
| Judged TDC codes | -1 to 0 | -1 to 0 |
| DCO cycles in the judged window | 320 of 320 | 320 of 320 |
| Largest divider lead in the judged window | 3.3 ps | 4.2 ps |
| Locked | yes | yes |
| Settled mean fine code (preset 62.70) | 63.00 (+0.30) | 63.00 (+0.30) |
| Supply power, DCO and lane (and divider in B) | 2.31 mW | 2.33 mW |
| CPU time, closed loop and probe | 96.4 s and 8.7 s | 300.0 s and 27.1 s |

Both steps lock, so with the transistor DCO and divider the loop behaves as it did on behavioural blocks. Step C, the full transistor loop, is the loop bench ("Closed loop on transistors").
