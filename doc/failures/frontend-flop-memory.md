# frontend: TDC flops remember their previous word

The model bench's TDC sweep gave a code that was not monotonic at ss_wire2 once its cycles were lengthened and its refining runs started from a word above the thresholds they aimed at: a start edge at dt = -52.2 ps read 3 ones in one run and -46.2 ps read 2 in another. Runs that repeated one offset after different words showed the cause. A TDC flop near its threshold resolved toward its own previous output, so each threshold had a value from below (the previous word under it) and one from above, and the two lay 9.7 to 12.4 ps apart at ss_wire2 (one LSB of 11.5 ps) and 3.0 to 5.3 ps apart at tt. The early flop showed 15.6 ps at ss_wire2. Runs at the product's timing (4 ns cycles, reference high for 2 ns) gave the same split, so the loop in lock saw a TDC with about one LSB of hysteresis at ss_wire2.

## Cause

The flop bench (benches/tdc_flop.py) drives one flop on a rising tap, one on a falling tap and an arbiter as in the TDC and finds each threshold by bisection, after a word below it and after a word above it. The split is the threshold from below less the one from above. On the transmission-gate flop with clocked keepers it gave at tt:

| Flop | rising tap (ps) | falling tap (ps) | arbiter (ps) |
|---|---|---|---|
| as designed | 3.22 | 4.22 | 7.03 |
| slave gate fed from an ideal copy of mb | 0.82 | 1.29 | 2.75 |

Both rows were run with the deck of commit 69ed172 at 1.5 ns cycles (`python3 benches/tdc_flop.py --corner tt`, and with `--isolate-slave`), about 320 s of CPU each, and agree with the figures of the model bench's sweep. Two causes add up. The larger one is the slave: its pass gate opens onto mb at the very edge at which the master must resolve, while s still holds the previous word, and that charge pulls the regenerating pair toward the old bit. The rest is the master keeper. Its clock devices sat next to m, so its inner nodes f1 and f2 floated while the master was open and kept the level of the last capture, which they dumped onto m as the keeper closed. Attempt 2 below confirms this part.

## Attempts

The target is a split of at most 0.1 LSB at every corner. Attempts 1 and 2 were schematic variants in the working tree, run with the flop bench at tt alone, since each failed there.

1. An inverter from m to a new node mo, which feeds the slave gate, so that s never reaches the master. Split 0.94, 1.29 and 2.52 ps (0.18 LSB of the 7.10 ps stage in that run), about the isolated slave's, so the keeper's part was left.
2. As attempt 1, with the keeper's clock devices moved to the rails, so its inner nodes are reset every cycle. Split -0.18, -0.18 and -0.29 ps (0.02 LSB), but the line's stage grew from 6.81 to 7.64 ps. With the clock devices outside, the keeper's data devices hang f1 or f2 on m while the master tracks the tap, which loads every tap. Rejected for the LSB.
3. The master keeper as an inverter that always drives kb and a pass gate from kb to m closed while ck is high, so no node of the keeper floats, and the slave fed through a buffer on mb, outside the regenerating loop, with an output inverter after the slave latch for q to follow d. The tap sees the same master gate and the same devices on m as before, and the line's stage stayed at 6.81 ps at tt. The split was at most 0.23 ps at every corner (0.017 LSB at tt, 0.013 at ss, 0.000 at ff and 0.015 at ss_wire2, commit de79192), but the extra inverter from ck to q cut the retime setup margin of the tdc bench at tt from 1911.42 to 1906.74 ps.
4. The design now in tdc_flop: the keeper of attempt 3, and the buffer on kb instead of mb. It gives mo the polarity of mb, so the slave and its output stage are those of the first flop, and the path from ck to q is as short as before.

| Corner | rising tap (ps) | falling tap (ps) | arbiter (ps) | stage (ps) | worst split (LSB) |
|---|---|---|---|---|---|
| tt | 0.00 | 0.00 | -0.06 | 6.81 | 0.000 |
| ss | -0.06 | -0.06 | -0.06 | 9.28 | 0.006 |
| ff | -0.06 | 0.00 | 0.06 | 5.17 | 0.011 |
| ss_wire2 | -0.06 | -0.06 | -0.06 | 11.52 | 0.005 |

These come from `python3 benches/tdc_flop.py --corner X` on the flop of commit 151cd41, 337 to 420 s of CPU at each corner. The bisection resolves 0.06 ps, so no split is more than one step from zero. At the product's timing (`--product-timing`, 4 ns cycles, reference high for 2 ns) at ss_wire2 every threshold came within 0.001 ps of the 1.5 ns run. The tdc bench at tt on this flop kept the LSB (7.00 ps), the monotonic code and the retime margins (setup 1911.58 ps against 1911.42, hold 2027.53 ps against 2028.01, within the run's 4 ps time step). The flop bench of commit 3ae2363 gave the first flop (the flop of that commit) splits of 9.26, 11.02 and 15.23 ps at ss_wire2 (0.96 LSB of 11.52 ps), in 377 s of CPU.
