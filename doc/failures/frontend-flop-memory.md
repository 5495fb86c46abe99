# frontend: TDC flops remember their previous word

The model bench's TDC sweep gave a code that was not monotonic at ss_wire2 once its cycles were lengthened and its refining runs started from a word above the thresholds they aimed at: a start edge at dt = -52.2 ps read 3 ones in one run and -46.2 ps read 2 in another. Runs that repeated one offset after different words showed the cause. A TDC flop near its threshold resolves toward its own previous output, so each threshold has a value from below (the previous word under it) and one from above, and the two lie 9.7 to 12.4 ps apart at ss_wire2 (one LSB of 11.5 ps) and 3.0 to 5.3 ps apart at tt. The early flop shows 15.6 ps at ss_wire2. Runs at the product's timing (4 ns cycles, reference high for 2 ns) gave the same split, so the loop in lock sees a TDC with about one LSB of hysteresis at ss_wire2.

The flop was not changed, and the cause inside it was not traced. What was changed is the measurement and the model: the tdc bench measures every threshold from both sides in cycles of 4 ns and prints the largest split over the mean step (1.336 LSB at ss_wire2, early's split), and the model bench fits the model's TDC with both thresholds of every flop and of early from the same staircases. The fix belongs in tdc_flop, whose sampling node must not be pulled by the state it held before.
