# Model bench read the TDC narrow at the slow corners

In the CI run of bccbb97 the mean step of the model bench's fitted TDC thresholds agreed with the line's stage delay at tt and ff (within 3%) but read 12% narrow at ss and 16% narrow at ss_wire2, where the upper codes were about 6 ps wide against a line step of 11.5 ps. The sweep's cycles were 320 ps long with the start source falling 190 ps after the reference, so at large positive offsets the next rising start edge entered the line about 46 ps behind the falling one, before the line had recovered, and ran fast. A narrow TDC makes the model's g read high, which fits the agreement misses at ss_wire2. Fix: the sweep runs in 640 ps cycles, with the reference high for 320 ps and the start falling 220 ps after it, and the coarse pass reaches from -126 to +132 ps. The same coarse pass in 1 ns cycles gave the same words at ss_wire2. The fit is now checked against the line's own stage delay at every corner, and the bench fails beyond 5%.
