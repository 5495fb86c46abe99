Design review
=============

The architecture was reviewed against the specification and the locked limits before any circuit was drawn, by reading it and by short discrete-time loop calculations. A second reading of the plan added the case S1, and a review of the calibration plan, made with the figures of the first loop on transistors, added T1 to T5. Every fault below was shown with a failing case and the plan was changed to fix it. No limit was eased. Where the part that carries the covering test is not built yet, the test is named with that part and the part stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Kp = 1.0 and Ki = 0.045 at g = 0.25 with one cycle of latency close the loop at 20.8 MHz with 1.3 dB of peaking, so the bandwidth row fails at every corner.
     - high
     - g·Kp = 0.165 and g·Ki = 0.0025, giving 10.0 MHz and 0.6 dB. The trim must hold g within ±10%.
     - The test of the model bench's transfer calculation (old gains 20.8 MHz and 1.3 dB, new gains 10.0 MHz and 0.62 dB), and the logic bench's trim cases with g forced to 0.12, 0.25, 0.5, 0.27 and 0.61, each ±10%, whose trimmed gains must give 8 to 12 MHz and at most 1.5 dB. The model bench measures bandwidth and peaking after trim at every corner.
   * - R2
     - With 16-cycle windows one count is 6.25% of frequency. At N = 18 the search keeps the slower half on a count of 16 in 29% of start phases, the fine code pins and pull-in never ends.
     - high
     - 64-cycle windows with ties to the slower half, then 128-cycle counts of the chosen band and the next slower band, keeping the nearer one.
     - The logic bench's lock sweep: N = 16 to 24 at 8 start phases on the ss, tt and ff fits (216 cases), each of which must choose the nearest band, lock with fine within 64 ± 52 and lock within 5 µs.
   * - R3
     - A settled loop dithering by one TDC code reads 175 to 262 ppm against a 100 ppm frequency test over 16 cycles, so a locked loop is judged unlocked.
     - high
     - Locked means every TDC code of the last 16 cycles within ±2 and exactly 16·N output cycles between the first and last judged reference edges.
     - The lock measurement's tests: a clock at exactly N × 250 MHz with ±1 code of wander reads locked, a dropped cycle reads unlocked, a garbled record fails. The loop bench judges lock this way.
   * - R4
     - A step of one fine code moves the phase by a quarter of a TDC code per cycle, so two correct models 0.3 ps apart differ by 33 to 57% rms and the agreement row fails by chance.
     - high
     - The model starts from the transistor run's own state and uses the measured TDC thresholds. The gated frequency step is one TDC code of drift per reference cycle, made by changing the reference period. The one-fine-code comparison is printed and gates nothing.
     - The agreement measurement's test in tests/test_agree.py, on a quantised PI loop with one cycle of latency: g 5% off reads 5.2 to 7.1%, g doubled or halved 45 to 74%, a garbled record fails. The agree bench, whose model starts from the transistor run's integrator, fine code and error-feedback residue and from its edge time to 0.1 ps. The runs at start phases of 0.1, 0.25 and 0.45 LSB are not made yet and stand in the pending list.
   * - R5
     - The integral path has a time constant of 66 reference cycles. A preset off by 2 codes leaves about 3 LSB of phase after 32 cycles, so the lock rows fail on a working loop.
     - high
     - The loop bench finds its own presets from DCO runs at neighbouring fine codes around 5.0 GHz and presets the integrator to the interpolated fractional code.
     - The loop bench prints the preset and the settled mean fine code, and a run where they differ by more than one code is reported as a bench failure rather than as lock.
   * - R6
     - The agreement bench needed 24 CPU-minutes against a budget of 20, and the sum reached about 230 CPU-minutes, so CI could not finish in 30 minutes. The rate of 15 s per reference cycle was a guess.
     - medium
     - One agreement run from lock with both steps, lean block measurements, a 40-cycle loop bench. The plan states the sum and that it holds only with short fault benches.
     - The first closed-loop run records its CPU time per device and step, and CI prints the time of every bench. The README gives the wall time of one whole sign-off run.
   * - R7
     - TDC quantization at the slow corner's 12 ps LSB and fine-code rounding were each budgeted too low, so the jitter sum was 2.9 ps rather than 2.5 ps. The row still holds.
     - medium
     - TDC term at 12 ps, fine-code rounding at 1.2 ps, sum 2.7 ps.
     - The known-answer test of model/noise_budget.py in tests/test_noise_budget.py, a white quantizer through a first-order loop against its closed form, which a doubled LSB fails. The model bench prints the budget's terms at every corner.
   * - S1
     - A loop locked at 0.735 V with fine near 13 has about 32 MHz (0.6%) of range left for a slowing DCO. A supply fall of about 7 mV uses it up, the TDC saturates and the band search restarts under a live link. Every row holds supply and temperature constant, so none catches it. The DCO alone was run at ff in band 20 (the band that holds 5.0 GHz there) at fine 0, 13 and 64 and at 0.735, 0.728 and 0.700 V. A fall of 7 mV slows it by 64 MHz, about 28 fine codes of 2.3 MHz, and 35 mV slows it by 323 MHz (6.4%), against a fine span of about 145 MHz. The case holds, with a margin of about 3 mV rather than 7.
     - high
     - In lock, when fine comes within 16 codes of either end, the band steps by one and fine moves the other way by the band step of that very transition, read just before the hop, in the same cycle. The coarse bank's steps differ by up to 3 codes between transitions, so one H for every hop saturated e.
     - The logic bench's drift cases on the ss, tt and ff fits, which ramp supply and temperature over their whole ranges with lock held throughout and print every hop's peak e.
   * - T1
     - In lock the divider edge sits within a few ps of the reference edge, so the synchronised Gray count of div_clk changes at the very ref_clk edge that samples it and reads one low whenever e goes negative. A band hop with H one code off gives e = -3.3 at g = 0.61, a slip is declared and the band search restarts under a live link.
     - high
     - The synchronised count is captured on the falling edge of ref_clk, 2 ns from its change, as the retiming flops capture the TDC word.
     - A logic bench case holding the divider edge at every offset from -3 to +3 LSB around the reference edge for 200 cycles with no slip declared, and one real slip that is declared.
   * - T2
     - At ff and N = 16 one count of the 128-cycle comparison is 0.78% of frequency against a band step of 2.6%, so the target can lie 59 fine codes from fine 64. The detector saturates and the integrator crawls, and lock takes about 6.7 µs.
     - high
     - The integrator is preset from the two final counts to 64 plus H times the target's fraction of the way to the slower band, which leaves at most about 22 codes for pull-in.
     - The logic bench sweep of every N from 16 to 24 at 8 start phases on the ss, tt and ff fits, with each lock time printed and the worst held to 5 µs.
   * - T3
     - With the integrator held the rounded fine code can be half a code off, a drift of up to 0.31 TDC codes a cycle at ss and N = 24. Later ramp pairs run out of the TDC range and read g as 0.14, which closes the loop near 60 MHz with 10 dB of peaking.
     - high
     - The loop closes between ramp pairs until abs(e) ≤ 1 before the next pair is taken.
     - Logic bench cases with g forced to 0.12, 0.25 and 0.5 and to 0.27 and 0.61, each ±10%, at integrator fractions spanning a whole code, with the bandwidth after trim printed.
   * - T4
     - A band step drifts the phase by g·H TDC codes a cycle, 20 to 44 codes at the measured g, so every sample saturates and H cannot be read. An error of ΔH codes peaks e at about 5.4·g·ΔH.
     - medium
     - The band steps by one and fine by 64 the other way in the same cycle, and H comes from the residual slope g·(H - 64), read as the trim reads g.
     - The logic bench case ramping supply and temperature over their whole ranges, with every hop's peak e printed and lock held.
   * - T5
     - The agreement bench's 56 compared cycles, presets and TDC run take 35 to 40 minutes a corner as one job, which sets the floor of CI's wall time.
     - medium
     - The agree bench finds its presets and TDC thresholds once, then runs the phase step and the frequency step as two transistor runs side by side, each in its own folder with one thread.
     - The agree bench runs three transistor runs side by side (phase step, frequency step and the printed one-fine-code step) after the block fit and the presets, which also run side by side. At tt it took 1,341 s of wall time and 3,408 s of CPU on a loaded machine (a run of commit 88a3463 outside CI). In the whole CI run of d82678e, with every corner's benches sharing 8 cores, it took 1,704, 1,555 and 1,999 s of wall time at tt, ss and ff (it stopped early at ss_wire2); a run at ss_wire2 of 295f562 outside CI took 1,439 s.
