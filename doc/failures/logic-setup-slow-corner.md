# Logic flow: setup misses at the slow corner

The first flow run of akita_top (outside CI, on the RTL of commit 6583aff with the kit's adder map, judged by `python3 benches/flow_bench.py --reports-only`) routed without violations and held hold at both corners, but missed setup at the slow corner by 0.729 ns (the fast corner had +0.561 ns). Setup repair found 53 failing endpoints after the clock tree and could not close them.

Cause: the TDC word comes from the retiming flops on the falling edge of ref_clk, so the logic has 2 ns from the word to its next rising edge. Behind the word sit the decode, a population count of the 16 thermometer bits, and then the PI filter's integrator and fine code, the band-step meter's reading and the trim's choice of step, which compares the first ramp pair's reading with 28 thresholds. At the slow corner with the 5% late derate this chain takes about 2.7 ns. The worst endpoint is the trim's step size, and 23 of the 49 endpoints that miss in the routed block are bits of the integrator.

Fix: with the kit's adder map, Yosys built the population count and the filter's adders from the full and half adder cells FAx1 and HAxp5, which come in one weak size only, so repair could not speed their carry chains. With the adder map left empty and ABC's delay script (ABC_AREA = 0) the arithmetic becomes gates that the flow can size, and with a setup margin of 50 ps in repair the run of commit eb1d8c3 met setup at the slow corner with +0.077 ns (Logic flow, Results). The paths behind word remain the critical ones.

Later: the trim's choice of step, the worst endpoint here, now comes from registers a cycle after the pair (the failure note "Logic flow: CI ran out of time"), and the flow maps with abc's area script again.
