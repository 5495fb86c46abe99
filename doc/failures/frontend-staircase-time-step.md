# frontend: staircase runs stop when the time step grows

The TDC's staircases run 4 ns cycles, of which about 3.5 ns are quiet. With the 2 ps maximum step of the earlier sweeps a cycle takes 2,000 steps. A deck of the TDC, refbuf and the start driver (no retiming flops) stopped with "timestep too small" at tt as soon as the maximum step was 20 ps or more: at 17 ps into a run that ramps the supply with `uic`, and at 0.39 ns, just after the first reference edge, in a run that starts from an operating point. Raising itl4 to 100, gear integration, trtol = 1 and a slower supply ramp did not help.

Two causes were found. ngspice's default chgtol of 10 fC is more charge than any node here holds (a 0.15 fF wire at 0.7 V holds 0.1 fC), so the truncation check accepted every step and the steps grew across edges. With chgtol at 0.1 fC the deck ran with maximum steps up to 1 ns, but a longer run at tt still stopped 68 ns in, and one at 50 ps 74 ns in, each during a reference edge with the trouble at ref_in or inside refbuf. The reference and start sources sat behind 50 ohm on a gate of about a femtofarad, a time constant of tens of femtoseconds, and the trapezoidal steps rang on those nodes. With the sources on the gates directly the same run finished (36 cycles, 6,096 steps, 57 s of CPU). The thresholds are read at the TDC ports, so the sources' impedance does not enter them.

At ff the TDC has no operating point (failure note on the TDC's operating point), and a supply ramped with `uic` stopped the run 17 ps in. The staircases therefore start with `uic` and the supply already up. At ff that start stopped at the first reference edge until reltol was tightened to 3e-4, and a coarse run at ff still stopped 52 ns in, so a run that stops with "timestep too small" is made once more at a 10 ps maximum step. With that start and reltol, the tdc bench at tt made five of its nine staircase runs again at 10 ps (1,165 s of CPU), at ff all ten (1,490 s), and at ss_wire2 none (748 s). This stays open: the staircases cost six to twelve times the aim of 2 CPU-minutes a corner. The runs that showed all this were single decks of benches/tdc_stair.py at tt and ff, run by hand.

The same deck at 2 ps, with a long run of 4 ns cycles, also stopped with "timestep too small" 20.2 ns in (as the model bench's TDC runs of 33 cycles had at 21 ns).

Driving the gates directly broke the benches' rule that clocks and data come through a real source impedance, so both sources were put back behind 50 ohm. With the retry at 10 ps the runs then finished at every corner. At ss and ss_wire2 the 50 ohm deck at 100 ps needed no retry (hysteresis_lsb 0.0081 and 0.0249, 657 s and 691 s of staircase CPU, `python3 benches/tdc_bench.py --corner X --out DIR` on commit 67a84ee). At tt and ff, where the 100 ps runs on directly driven gates had already fallen back to 10 ps, the 50 ohm deck made every run at 10 ps with no retry and gave the same thresholds within 0.03 ps and the same CPU (tt 1,205 s against 1,230 s, ff 1,393 s against 1,357 s, hysteresis_lsb 0.0283 against 0.0208 and 0.0087 against 0.0102). These were `python3 benches/tdc_bench.py --corner X --out DIR` runs on the flop of commit 151cd41, the 50 ohm deck with its maximum step set to 10 ps in a scratch copy.
