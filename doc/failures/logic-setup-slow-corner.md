# Logic flow: setup misses at the slow corner

The first flow run of akita_top (flow run outside CI on the RTL of commit 6583aff, judged by `python3 benches/flow_bench.py --reports-only`) routed without violations and held hold at both corners, but missed setup at the slow corner by 0.729 ns (the fast corner had +0.561 ns). Setup repair found 53 failing endpoints after the clock tree and could not close them.

Cause: the TDC word comes from the retiming flops on the falling edge of ref_clk, so the logic has 2 ns from the word to its next rising edge. Behind the word sit the decode, a population count of the 16 thermometer bits, and then the PI filter's integrator and fine code, the band-step meter's reading and the trim's choice of step, which compares the first ramp pair's reading with 28 thresholds. At the slow corner with the 5% late derate this chain takes about 2.7 ns. The worst endpoint is the trim's step size, and 23 of the 49 endpoints that miss in the routed block are bits of the integrator.

Fix, not yet made: the trim's step can be chosen one cycle after its reading without changing the loop, and the integrator's update can take the decoded code from a register of its own only if the loop's latency stays one reference cycle, which would mean decoding ahead of the retiming flops. Either changes the logic that the model and agreement benches fit, so the row stands in the pending list with its figure until the change is made and rerun.
