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

Review of the signed-off design
-------------------------------

After the register block, the bring-up code and the logic's flow were in, the design as built was read again, the leaf cells, decks and analog benches as a PLL designer reads them, and the logic, models, benches and bring-up code. The reading used a few short ngspice and Icarus runs and small discrete-time sketches. U10 comes from a loop bench run beside a whole sign-off run, and U11 from the logs of a whole sign-off run of bccbb97. Findings U2, U3, U4 and U8 were fixed by the DCO's revision, whose tests are named below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - U1
     - The band search declared a ratio too slow when band 0 at fine 64 counted short, and too fast for band 31 at fine 64. At ss_wire2 band 0 runs 6.616 GHz at fine 0 and about 6.02 GHz at fine 64, so N = 24 sat within one count of error 2 while the range row showed 0.62 GHz of margin.
     - high
     - A ratio is declared out of reach only after the end band fails with fine at its own end (band 0 at fine 0, band 31 at fine 127).
     - The logic bench with fits of all four corners on the present DCO, N = 16 and 24 from reset at each, and a fit whose band 0 at fine 64 is one count short of N = 24 while fine 0 reaches it, which must lock. A fit that can't reach N = 24 at fine 0 still returns error 2 (the bring-up case).
   * - U2
     - In lock the filter's first-order error feedback toggles two fine codes with period 1/α. A 4.67 MHz code step gives tones near -35 dBc at α·f_ref, which the reference-spur row, fitting f_ref alone, can't see. A noiseless tt loop run shows 1.63 ps rms of deterministic time error.
     - high
     - A 4-bit sub-LSB bank of single-fin loads with second-order error feedback and dither, and a row on the largest spur at any offset. In lock the filter takes the TDC code plus half a code, with codes -1 and 0 at a quarter, so the loop rests on a threshold rather than inside the zero code.
     - The model bench's phase spectrum in lock over 2048 reference cycles at eight settled fractions (0.02, 0.05, 0.1, 0.25, 0.5, 0.75, 0.95 and 0.98) at every corner, as spur_any, and its deterministic time error added root-sum-square to the jitter figure. The spur measurement's tests (a known phase modulation, a tone between bins, two tones in both orders, a short or garbled record). The bank's own tests in the logic bench (settled fractions near 0.02, 0.5 and 0.98 with the bank within its ends and its state within its limit). One transistor run of 256 locked cycles at tt before and after the revision, held against the model at the same fraction (loop page). The bank alone left a slow limit cycle inside the TDC's zero code at -20 to -30 dBc, so in lock the filter now takes the code plus half a code (failure note on the TDC's dead zone).
   * - U3
     - Off far plates of the coarse bank sit at vdd through their resistors and ride the ring's swing, so at ff, band 0, fine 0 every off switch sees 1.05 V from drain to gate and body.
     - high
     - Off plates near mid-supply, and no device above 0.81 V across any two terminals.
     - The dco and divider benches' peak voltage across any two terminals of every device of their cells over all their runs (dco_stress, divider_stress), with the measurement's tests (a known waveform pair, two devices in both orders, a device missing from the record and a garbled record, which fail). The circuit fault that returns the far plates' bias to vdd is caught by make dco-stress-check.
   * - U4
     - duty_low passes by 0.14 to 0.19 points at ss and ss_wire2 with 24 seeds, while the mean-less-3σ bound has a standard error of about 0.6 points.
     - medium
     - A wider clk tap with the ff failure of the last widening mended on the div side, and enough seeds that the bound's error is under a third of its margin.
     - The duty bench at every corner with the clk tap at 20/16 fins and a dummy load on ring3, running seeds 1 to 24 and more in blocks of 8 up to 64 until each bound's standard error is under a third of its margin, and printing the seed count and the error. Its tests hold the error estimate against a known case and 20,000 normal sets.
   * - U5
     - The HOLD synchroniser reset to 0 with rst_n, so a pulse of rst_n with CTRL.HOLD set let the loop out of reset for one reference cycle (dco_en high, state START at 50 ns in an Icarus run).
     - medium
     - HOLD enters the loop's reset directly, and two ref_clk flops reset by rst_n delay only its release, so with HOLD low the loop still leaves reset on rst_n.
     - The reset test's case that sets HOLD, pulses rst_n twice and checks dco_en, p, s and the state on every one of 22 ref_clk edges, then clears HOLD and sees the loop start. The register bench's planted bugs (HOLD ignored, release not synchronised, the earlier path through the flops alone) each fail it.
   * - U6
     - error_code and state change on one edge and cross into the bus domain bit by bit, so a poll could read TOO_FAST (3) as BAD_RATIO (1).
     - medium
     - The bring-up code acts on an error code only when two reads of STATUS agree.
     - The bring-up case whose model changes status between the two halves of a read, which must return the later error.
   * - U7
     - The power row added 1.000 mW read from a file written by an earlier flow run at the fast library, so a change of the logic left the row unchanged.
     - medium
     - Two rows: the analog supply of the closed loop (at most 28 mW) and the routed logic at the typical library from the flow bench's own run (at most 4 mW).
     - The flow bench's power figure parsed from its own report (tests with a known report and a missing or garbled one). The loop bench reads no file of another bench.
   * - U8
     - The DCO shares the 0.7 V rail with the logic. At about 9 GHz/V of pushing, 1 mV of ripple at 250 MHz gives about -35 dBc.
     - high
     - A supply port of its own for the DCO, its pushing measured at every corner and the allowed ripple stated. A regulator is later work.
     - The DCO's supply port vdd_dco in the analog top, fed by its own source in every deck. The model bench steps vdd_dco alone by ±10 mV and prints the pushing at 5.0 GHz and the ripple at 250 MHz that keeps the tone at -40 dBc at every corner, and the datasheet states both.
   * - U9
     - The product's calibration never ran on transistors, since every loop row starts from presets that the bench computes.
     - low
     - The product's trim is run on transistors at tt once to its end.
     - make trim-tt, run once at tt to its end and recorded in the loop page: trimmed g 0.5239, 5.8% below the tt fit of the present DCO and 11.3% above the fit committed with the logic it ran. The run also showed that the logic never declared lock after a trim from both presets, since the slip baseline was caught before the counts settled. A fault with both presets now takes the count difference afresh (testbench tests/logic/tb_akita_trim_lock.sv among the short tests).
   * - U10
     - Benches stopped their own runs by the clock (300 s for a preset or noise run, 1,800 s for vvp, 900 s for a build), and a loop bench at ss_wire2 beside a whole sign-off run stopped with "band4_fine64_search timed out".
     - medium
     - Every inner run is bounded by count (time steps, cycles, retries), and signoff's minutes bound the bench.
     - No seconds limit stays in the bench scripts (the preset finder, the noise runs, the logic and bring-up benches), and the model testbench's limit counts simulated time. The whole sign-off run of the closing CI.
   * - U11
     - The model's TDC read narrow at the slow corners: the fitted LSB was 8.083 ps against the line's 9.223 ps at ss and 9.576 against 11.464 at ss_wire2, where 11 of 32 TDC words were still moving 25 ps before the retime capture. A narrow LSB makes the model's g read high.
     - medium
     - The thresholds are fitted from TDC runs whose cycles let every word settle, and the fit is held against the line's own delay at every corner.
     - The block fit runs the line's own delay deck and fails when the fitted mean step is more than 5% from the line's; the agree bench prints both. With the settled sweep the fit reads 1.0 to 1.3% wide of the line at every corner, and the second attempt at ss_wire2 met both agreement rows (8.50 and 15.83%, agreement page, Runs made).

Review of the sub-LSB and fractional plan
-----------------------------------------

The plan's additions for the sub-LSB dither and the fractional mode were read with the measured figures of the design and a short discrete-time model of the error feedback. V1 to V4 belong to the fractional mode, which is not built yet: its rows stand in the pending list and their tests are named here as planned.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V1
     - A DTC that delays the reference by K·r adds 0 then 121 ps at N = 16.5, against the TDC's 111 ps span, so every cycle saturates and the gain loop drives K to a rail.
     - critical
     - The DTC delays the reference by (1 - r)·T, code K·(1 - r), and K += μ·e·sign(r - ½) with e positive when the divider is early.
     - Not built yet (fractional mode): logic-bench cases in which a flipped sign of the code or of the update fails.
   * - V2
     - A code launched from the logic's rising edge reaches the DTC inside its own delay, giving a runt or a second stop edge, and a residue one cycle late sets the code wrong by T·(α - c).
     - high
     - The code is loaded on the falling edge of the DTC's own output, the pipeline from carry to measured edge is stated, and the regressor is delayed to meet its own TDC code.
     - Not built yet (fractional mode): a dtc bench that changes the code every cycle and counts exactly one output edge a cycle, and logic-bench cases at N = 20⅓.
   * - V3
     - K taken from tt leaves about 11 TDC codes of residual at ff, so pull-in, the trim and the lock test never pass, and at α = 1/16 the residue repeats with the trim's ramp.
     - high
     - K from the logic's reset value, the gain loop from the start of pull-in with a large step then a small one, frozen during the trim and the H reading.
     - Not built yet (fractional mode): logic-bench cases with the DTC LSB at 0.75 and 1.35 of nominal at α = ⅓ and 1/16, and the model bench's fractional lock from reset.
   * - V4
     - A rounded DTC code makes a sawtooth of one LSB near an integer ratio, and stage mismatch gives 1 to 1.5 ps of nonlinearity, each about -35 dBc, which nothing measured.
     - high
     - The code's fraction by first-order error feedback, quantization and nonlinearity judged as tones by frac_spur, the dtc bench over seeded mismatch, and a piecewise-linear correction in the logic.
     - Not built yet (fractional mode): frac_spur at every corner over near-integer ratios with the DTC of the worst seed.
   * - V5
     - Seven single-fin units cover 1.08 codes while the feedback with its dither swings about 4.5 units, so the bank clips for fractions below 0.3 or above 0.7, and an unlimited feedback state wound past 50 units at 0.02.
     - medium
     - A 4-bit bank (15 units, about 2.3 codes), fine moved with hysteresis so that the target stays at least 2.5 units from either end, and the feedback's stored error limited to one unit.
     - spur_any over eight settled fractions including 0.02, 0.05, 0.95 and 0.98 at every corner, and the logic bench's bank cases at settled fractions near 0.02, 0.5 and 0.98 on the tt fit, in which the bank used codes 4 to 13 and its stored error stayed under 0.75 unit in the bench run of 6c5f8fd, before the half-code error. The dco bench measures the unit (0.154 fine LSB at every corner in the CI run of 5e2b5be) and its DNL (at most 0.104 unit).

Review of the DCO revision
--------------------------

After the sub-LSB bank, the stress rows, the duty statistics and the DCO's own supply were in, the DCO, the filter's drive of the bank, the benches that judge them and the transistor record of the loop in lock were read again, with two short discrete-time sketches. W1 was run in the project's own model, its TDC given the measured split of every threshold toward the previous bit at the tt fit with the gains of the transistor record (Kp 322, Ki 312 codes, 2048 cycles). W5 comes from the bench times of the whole CI run of df851e3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - W1
     - The transistor loop at tt (loop bench of 0ed682a, last 256 of 280 cycles) wanders in lock by 2.54 ps rms with -24.7 dBc at its first bin and codes -2 to 0, against 0.39 ps and -47.6 dBc in the model at the same gains and fraction. Every TDC flop leans toward its previous bit, so each threshold splits by 3.0 to 5.3 ps at tt and about one LSB at ss_wire2, and the half-code error parks the loop on such a threshold, while the model's TDC carried the midpoint. With every threshold of the model's TDC split by 4.2 ps the largest spur rises to about -30 dBc and the time error to 1.53 ps; at ss_wire2 a split of 11 ps gives -21.6 to -22.3 dBc and 3.7 to 3.8 ps, and a transistor record there read -21.3 dBc and 4.06 ps.
     - critical
     - A TDC flop with no memory of the previous word, at most 0.1 LSB of split at every corner (row tdc_hysteresis), and a model TDC that carries both fitted thresholds of every flop and of early, so spur_any, the jitter's deterministic term and the agreement include what remains.
     - Row tdc_hysteresis: the tdc bench's staircases read every threshold of the 16 flops and early from both sides at 4 ns cycles (tests/test_tdc_stair.py: a known split read back, a record with a threshold missing, sides swapped). The flop's cause and cure were found with the single-flop bench, benches/tdc_flop.py (failure note on the TDC flops' memory). The redesigned flop gave 0.021, 0.0081, 0.010 and 0.025 LSB at tt, ss, ff and ss_wire2 in runs outside CI. Transistor records of 256 locked cycles at tt and ss_wire2 against the model at the same gains and fraction are on the loop page.
   * - W2
     - The model's spur record of 2048 cycles (122 kHz bins) through a flat-top window, with its mean and linear drift taken out, reads a tone at 100 to 150 kHz from 10 dB low to 5 dB high, so a -32 dBc tone at 120 kHz can read -42 dBc and pass. The limit cycle of the TDC's dead zone sat at 0.12 to 0.37 MHz.
     - high
     - At least 16,384 settled cycles at each fraction, the mean alone taken out, and a run whose fitted drift passes a stated bound fails.
     - tests/test_measure_spur.py: tones of -35 dBc at 120 and 300 kHz on a drift, each read within 1 dB, and a drift over the bound of 25 ps that fails in either sign. The model bench records 16,384 settled cycles at each of its eight fractions.
   * - W3
     - The DCO has its own supply but shares vss with refbuf, the TDC, the retime flops, the divider and the output driver, and its plate dividers and code drivers return there too. Ground bounce pushes the ring as supply ripple does (9.3 MHz per mV at tt), and every deck had an ideal common vss.
     - medium
     - A vss_dco port to which the ring, its banks, the plate dividers and the code drivers return, fed from its own source in every deck, and its pushing measured.
     - The model bench prints dco_ground_pushing_mhz_per_mv and ground_ripple_for_40dbc_mv at every corner (-9.34 MHz per mV and 0.535 mV at tt), with tests/test_model_bench_pushing.py; tests/test_dco_return.py holds every deck to a source of its own on vss_dco. The datasheet states both ripples.
   * - W4
     - The keep-or-recentre decision of the PI filter used the target with its proportional term. A code of -2 or +1 gives 3.1 units at tt and 3.9 at ss_wire2, while a recentre can leave the target 0.75 unit from the window's edge, so one code moves fine and the opposite one moves it back, each move landing on the fine bank's weight errors (about 1.5 ps of phase).
     - medium
     - Fine moves on the integrator alone.
     - The logic bench's swing case at the ss_wire2 fit (gains of its own trim, Kp 421 and Ki 408 codes), with codes -2 and +1 in turn while the integrator creeps through the window: no fine move. The same case gave 435 moves on the earlier filter, and tests/faults/logic_fine_on_target.patch brings that decision back into a copy for tests/test_logic_bench_script.py.
   * - W5
     - The whole CI run took 5,365 s on 8 cores in the run of df851e3, bound by CPU (agree benches 15,760 s, loop benches 6,755 s), and the TDC part of each block fit (862 to 920 s of CPU a corner) ran in both the model and the agree bench at every corner. The fractional mode adds about 4,000 s of CPU.
     - medium
     - Both thresholds of every flop from staircases, shared by the tdc bench and the block fits, and the whole run at 75 minutes or less before the fractional mode.
     - CI prints the CPU of the sign-off runs beside the wall time. The model and agree benches fit both thresholds from staircases of 1.2 ns cycles (649 to 663 s of CPU a corner against 751 to 920 s), which is still far above the aim of 2 CPU-minutes (pending row tdc-staircase-cpu).
