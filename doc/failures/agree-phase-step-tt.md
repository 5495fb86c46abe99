# Agreement: the phase step at tt misses by about one point

In the whole CI run of 61d4c36 the agree bench gave 20.94% for the phase step at tt against the row's 20%, while ss, ff and ss_wire2 passed. The model recovers from the step faster than the transistors, and its loop settles a few ps closer to zero. The TDC flops' memory was suspected first, since the fit hands the model the midpoint of each threshold's two values. A model TDC that switches each flop at the threshold of its own previous bit made the phase step worse (22.12% against the same transistor runs) and the frequency step better (12.01% against 18.30%), so it was not merged.

The cause found instead is the DCO's frequency at the start code. At band 8 and fine 72 the fitted DCO model runs 226 ppm slower than the ring in the whole deck, as measured by the start routine's open-loop run of that deck, so the model's divider edge gains about 0.9 ps a reference cycle on the transistors' until the loop corrects it. With the fitted periods scaled to the deck's frequency, the same transistor runs gave 10.35% for the phase step and 7.91% for the frequency step. The fit measures the DCO in its own deck, and why the ring runs faster in the whole deck was not traced. The start routine already corrects the transistor run's fine preset for an offset of this kind.

Fix, not made yet: start the model's DCO at the whole deck's own frequency, from the open-loop run that the start routine already makes, and run the bench at every corner. The row stays in the pending list until then.

After the DCO revision the phase step at tt read 9.32% in the whole CI run of 5e2b5be without this fix. The offsets of the model's DCO in lock at the four corners of that run do not follow those of the open-loop run (Agreement bench, Sub-LSB weights at the lock code), so the fix was not made.
