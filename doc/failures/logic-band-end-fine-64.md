# Logic: the end bands were judged at fine 64

The band search declared a ratio too slow when band 0 counted fewer than 128 divider edges at fine 64, and too fast when band 31 counted more than 128 at fine 64. The fine codes beyond 64 in the end bands were never tried. At ss_wire2 band 0 runs 6.616 GHz at fine 0 and 5.526 GHz at fine 127, about 6.02 GHz at fine 64, so N = 24 sat within one count of error 2 while the DCO reached it with a third of a band to spare. The logic bench's variant of the ss_wire2 fit with every period scaled so that band 0 at fine 64 gives 126.75 edges at N = 24 showed it: with band 0 judged at fine 64 the loop ends in error 2 (tests/test_logic_bench_script.py keeps that case as a planted bug). The search now counts an end band that misses at fine 64 once more with fine at its own end (fine 0 for band 0, 127 for band 31), keeps it when that count reaches the ratio, and presets the integrator from the two counts of that band.
