# DCO and output driver

The DCO is a three-stage ring of 80-fin inverting stages, one of which is a NAND that holds the ring when en is low. Each ring node carries a fixed 24.5 fF load, a 5-bit binary coarse bank of switched capacitors, a 7-bit binary fine bank of pfet loads and a 4-bit sub-LSB bank of the same loads with one fin as its unit. The fixed load balances the range between the slow corner at band 0 and the fast corner at band 31. A higher code means more load and a lower frequency. The leaf cell dco contains 134 FinFETs and 30 bias resistors, and outdrv contains 8 FinFETs.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| dco | band0 to band4 | in | coarse code, band4 is the MSB |
| dco | fine0 to fine6 | in | fine code, fine6 is the MSB |
| dco | fine_sub0 to fine_sub3 | in | sub-LSB code, fine_sub3 is the MSB |
| dco | en | in | high runs the ring, low holds it |
| dco | clk | out | ring output to outdrv, through an isolating buffer |
| dco | div | out | ring output to the prescaler, through a second isolating buffer |
| outdrv | in | in | clk of the DCO |
| outdrv | out | out | clock lane (200 fF times cscale and the 1 fF times wscale output net, placed by analog_top) |

Every cell also has vdd and vss, except dco, whose return port is vss_dco. In analog_top the dco takes its vdd from the port vdd_dco and its return from the port vss_dco, and every other block sits on vdd and vss, so the ring's supply and return can be fed and filtered apart from the logic and the reference-rate blocks (refbuf, the TDC, the retiming flops, the divider and outdrv with its lane). Everything in the cell returns to vss_dco: the ring and its fixed loads, the three banks, the lower bias resistors of the far plates, the code and enable drivers, both taps and the dummy. The ring runs on vdd_dco less vss_dco, so bounce on its return pushes it as ripple on its supply does ("Akita-forward datasheet", Supply and return of the DCO). Every deck feeds vdd_dco from a source of its own at the corner's supply and vss_dco from a 0 V source of its own, and the loop bench's power figure is the sum of both supplies. Each code bit and en passes the DCO's own two inverters. The second inverter of a coarse bit is sized to the switch gates that it drives, so a coarse bit settles within about 100 ps of a bridge edge. The second inverter of a fine bit drives the source and drain of that bit's three loads, and has one fin for each 66 load fins from fine2 up (1, 1, 1, 2, 4, 8 and 16 fins), so the code nets of the fine bits settle alike and keep the binary weights. A rising fine net also charges the channels that form as it rises, and after a 20 ps input edge fine3 to fine6 cross half the supply within 80 ps at tt and 110 ps at ss, and reach 90% within 180 and 250 ps (the preset finder's deck with every fine bit stepped at 3 ns).

## Coarse bank

A coarse unit is an 11.2 fF capacitor on the ring node whose far plate is switched to vss_dco by a 32-fin NMOS. Bit k contains 2^k units of both capacitance and fins, and the junction areas of the kit's devices scale with fins, so the binary weights hold at every corner. The switch RC of about 2 ps keeps the coarse step nearly independent of frequency.

Every far plate has a resistor of 2R to vdd (vdd_dco in analog_top) and another of 2R to vss_dco, so an off plate sits at mid-supply through R and an on plate is held at vss_dco by its switch. R times the switch fins is 2 MΩ, and a plate settles within 5 ns of a code change. An off plate rides the ring's swing through its capacitor, about 0.85 of it, around its mid-supply level. At ff, band 0 and fine 0 the band0 plate of ring1 swings from 0.06 to 0.68 V after the first 1.5 ns (a 4 ns run of the dco bench's circuit at that point alone, at 2 ps steps, on the schematic of commit 82b743e), and the largest voltage across two terminals of any device of dco and outdrv in that run is 0.76 V (clk to vss, in its overshoot), so the off switch never sees more than the supply from drain to gate or body, and its junction never comes near forward bias. With the plates biased at vdd the same plate swung from 0.43 to 1.05 V (review finding U3), and every off switch had 1.05 V from drain to gate for the life of the part. Without any resistor a floating plate kept the charge of its last switching and moved the ring by two fine codes (the failure note on floating far plates). An on bit draws vdd/2R through its upper resistor, half the current of the single resistor to vdd that it replaced, and that current is part of the supply power below. The lower reverse bias of the off switches raises their junction capacitance, which took part of the range's top end (band 0 at fine 0 fell from 9.67 to 9.40 GHz at tt, together with the wider taps below). Each far plate carries its 0.15 fF wire load (times wscale). A fixed load on every plate takes about the same capacitance from each bit's step, so the steps across the major carries of the band code grow (bands 7 to 8, 15 to 16 and 23 to 24). Without more, the least overlap at ss_wire2 was 23.3%, between bands 15 and 16, against about 29% for the neighbouring pairs. The far plate of band k therefore also carries a pad of (2^k - 1) × 0.15 fF (times cscale), so the load outside each switch scales with the bit. The weights are then exact wherever wscale equals cscale, and at ss_wire2 the pair at bands 15 and 16 rose to 27.1% on the preset finder's deck. The pads added about 3% to the load at band 0, which took band 0 at ss_wire2 down to 6.14 GHz, so the fixed load was cut from 33.6 to 27 fF, and to 24.5 fF when the fine bank grew to 6.5 fins a code.

## Fine bank

A fine load is a pfet whose gate is the ring node and whose source and drain are the code net of its bit, with its body at vdd. With the bit high, source and drain sit at vdd and the pfet has a channel whenever the node is below vdd less its threshold, so its gate capacitance loads the ring. With the bit low, source and drain sit at vss, the pfet never turns on, and only its overlap and fringe capacitance remain. There is no far plate and no bias current, and the code nets carry their own wire load on the driver's side.

The weights are set by the fin count, 6.5 fins per code. fine1 to fine6 have 13 × 2^(k-1) fins (13 to 416), and fine0 rounds down to 6 fins, half a fin short. The size was first set by the band step in fine codes at the slow corner (the failure note on the fine load sizing), at 5.5 fins a code, and then raised to 6.5 by the band overlap at ss and -40 °C, where the loads' higher threshold leaves them a channel over less of the swing (the failure note on the band overlap at slow and cold). The coarse capacitors scale with cscale while a MOS load does not, so the band step in fine codes H moves with the corner. At the band nearest 5 GHz it is 36 at ff, 52 at tt, 65 at ss and 80 at slow and cold. A band hop moves fine by H, and H stays below the 95 codes that the hop allows. The drivers of fine2 to fine6 keep their binary fin counts, one fin for each 78 load fins, and settle to 90% within 190 ps at tt and 280 ps at ss.

The ring's period is linear in the fine code within 0.31 of a code at every corner, measured on the carry runs below. The worst DNL, about 0.3 LSB, falls at the carries into fine1 to fine3. About 0.1 LSB of it is the half fin missing from fine0, and most of the rest is the frequency step at the low codes, which is about 10% above the end-point LSB because the frequency falls as the inverse of the load.

## Sub-LSB bank

The sub-LSB bank lets the loop settle between two fine codes without toggling them (review finding U2). Each ring node carries four loads of the fine bank's kind, with 1, 2, 4 and 8 fins for fine_sub0 to fine_sub3, whose source and drain are the code net of their bit and whose body is at vdd. A fine code is 6.5 fins of load, so the unit of one fin is about 0.154 of a fine code and the whole bank spans 2.3 codes. The span leaves room for the second-order error feedback of the logic, whose dither swings about ±2.5 units around its target. Each bit has the fine bits' two inverters, with one fin in both. The largest sub net carries 24 load fins on its one-fin driver, against 78 a driver fin on the fine nets, so every sub net settles ahead of the fine nets. The logic's effective load code is fine + fine_sub/6.5.

The bank's weights are binary by fin count. At ff the 4-fin bit reads 3.98 units and the 1-fin bit 1.05, which puts the worst DNL at the carry into fine_sub2 (about 0.1 unit). At tt and at the slow corners every bit is within 0.06 units of its weight.

## Taps

clk leaves ring2 through two inverters of 20/16 p/n fins and drives outdrv. div leaves ring3 through inverters of 5/4 and 7/6 fins and drives presc45. The first inverter of the clk tap takes the slow ring waveform, so its threshold offset set most of the lane's duty sigma when it had 5/4 fins (Duty cycle, Contributors). The div tap keeps its strength, because a wider second inverter on div stopped presc45 at ff. Instead a dummy inverter of 15/12 fins, whose output carries only its wire load, sits on ring3, so ring3 carries the same tap load as ring2.

Both taps and the dummy return to vss_dco with the ring, although outdrv and presc45 sit on vss. The gates of the first tap inverters are part of the ring's load, and on vss their NMOS gate capacitance would couple the shared return's bounce into ring2 and ring3. The crossing from one return to the other is at clk and div instead, whose edges swing the whole supply. There an offset between the returns moves the edge that outdrv or presc45 sees by the offset over the edge's slew, a shift of the output's phase, while the ring's period depends only on vdd_dco less vss_dco.

## Output driver

outdrv is a taper of four inverters (6/7, 20/23, 70/80 and 220/260 n/p fins) into the clock lane. The last stage's PMOS is a little wider so that rise and fall match on the 200 fF lane.

## Results

The dco bench runs every band with the fine bank empty and full, with clk driving outdrv into the lane and div driving presc45. At the band nearest 5.0 GHz it then runs the fine codes at either side of each major carry (2^k - 1 and 2^k) and the end points, 32 periods each, and fine 64 of the next slower band. benches/dco_dnl.py takes the LSB as the end-point span over 127 and prints the worst absolute DNL over the seven carries (fine_dnl_lsb) and the band step at fine 64 in those LSBs (band_step_codes). Every code bit of the sub-LSB bank is held at 0 in these runs.

Last, at the same band and fine 64, the bench runs the sub-LSB bank at codes 0, 1, 2, 4, 8 and 15, and fine 66 at code 0. Each run lasts 6.3 ns at steps of at most 2 ps and writes v(clk). dco_dnl.py fits a least-squares line to the rising edges and another to the falling edges between 2.2 and 6.2 ns and takes the mean of the two slopes as the period. The unit is the period's span from code 0 to 15 over 15, and the fine LSB is half the step from fine 64 to fine 66, since fine1 holds exactly two codes of fins while fine0 is a thirteenth short. sub_unit_lsb is the unit in those LSBs. The step into bit k is that bit's step less the steps of the bits below it, and sub_dnl_lsb is the worst absolute DNL of the four, in units. That takes a code's period as the sum of its bits' steps, so the script fails unless the four steps add up to the span from 0 to 15 within a quarter of a unit. In the runs below the four steps add up to the span within 0.09 units (0.003 ps) at every corner. The runs take 2 ps steps because at 4 ps the figures moved by up to two tenths of a unit (the failure note on the sub-LSB time step).

| Figure | tt | ss | ff | ss_wire2 | Limit |
|---|---|---|---|---|---|
| band 0, fine 0 (GHz) | 9.40 | 6.50 | 13.62 | 6.45 | at least 6.0 |
| band 31, fine 127 (GHz) | 2.14 | 1.33 | 3.46 | 1.33 | at most 4.0 |
| least band overlap (% of a band's fine span) | 52.8 | 37.9 | 66.0 | 37.6 | at least 20 |
| band nearest 5.0 GHz at fine 64 | 8 | 2 | 19 | 2 | |
| fine LSB near 5.0 GHz (MHz) | 4.77 | 5.94 | 4.16 | 5.86 | |
| worst fine DNL at that band (LSB) | 0.24 | 0.27 | 0.26 | 0.26 | |
| band step at that band (fine codes) | 52.4 | 64.8 | 36.4 | 64.2 | |
| sub-LSB unit (fine LSB) | 0.1543 | 0.1539 | 0.1545 | 0.1542 | |
| worst sub-LSB DNL (units) | 0.048 | 0.007 | 0.104 | 0.019 | |
| DCO and buffers at 5.0 GHz (mW) | 1.64 | 1.06 | 2.58 | 1.07 | |
| lane duty cycle without mismatch (%) | 49.6 | 49.0 | 50.0 | 49.0 | |
| bench CPU (s) | 395 | 393 | 392 | 401 | |

These come from `signoff sim signoff/akita.toml dco --corner X`, each corner in its own run, on the schematic of commit 82b743e. The CPU is that of the whole command on a machine shared with other runs. The sub-LSB runs take about 66 s of it at each corner. The tuning curves in doc/plots/dco_tuning.png come from the tt run, made by `python3 benches/plot_dco_tuning.py --table TABLE --run "dco bench of commit 82b743e"`. The preset finder and the g figures of other pages are of earlier DCOs and were not remade here. The project's configuration signoff/akita_slow_cold.toml keeps the slow and cold case as two rows of its own, the band overlap (at least 20%) and the band step at the band nearest 5.0 GHz (at most 95 codes).

Its run on commit 82b743e (`signoff sim signoff/akita_slow_cold.toml dco --corner slow_cold`) gave a least overlap of 26.6% and a band step of 79.6 codes, with band 0 at 7.25 GHz, band 31 at 1.50 GHz, a sub-LSB unit of 0.1535 LSB and a worst sub-LSB DNL of 0.015 units. The other crossings are in "Corner crossings", DCO.

When the cell's return moved from vss to vss_dco, the dco bench was run at tt before and after (`signoff sim signoff/akita.toml dco --corner tt` on commits 92bed08 and 80d6000, 490 and 503 s of CPU). Every figure and row was the same, among them the range, the overlap, the band step, the power and stress_v (0.7413 V on N69), except sub_dnl_lsb, 0.0484 units before and 0.0485 after, and one period of the fine carry table in its sixth digit, which is the solver's rounding on a netlist with one more node. On the code of commit 80d6000 the duty bench at tt gave 47.946 and 51.298% (`signoff sim signoff/akita.toml duty --corner tt`, 24 seeds, 496 s of CPU), and the loop bench at tt locked with a reference spur of -59.30 dBc and 2.347 mW (`signoff sim signoff/akita.toml loop --corner tt`, 1,744 s of CPU), as in the whole CI run of df851e3. The noise budget's kicked DCO run at tt (NoiseBench.dco at band 8, fine 57) gave the same frequency, kicks, sources and plates left out on both commits.

## Device stress

The dco and divider benches print the peak voltage across any two terminals (gate, drain, source and body) of any FinFET of their cells, over every run of the bench (stress_v, rows dco_stress and divider_stress, at most 0.81 V). The dco bench measures dco and outdrv, and the presc45 load on div is not counted.

Before its first transient, each deck has ngspice write two listings of the circuit it has built, the logical one with the subcircuit definitions and the expanded one with every device under the name ngspice gives it. benches/measure/stress.py reads both, finds every FinFET inside an instance of a named cell, and writes three ngspice scripts: saves of the terminal nodes, the peak of the absolute difference of every distinct node pair over one transient (vecmax), and a record of the running peaks. The deck sources the peak script after every tran, so failed tries and the start from uic are included. The running peaks are kept in the const plot, which reset and destroy leave alone. After the deck the same program reads the listings and the record, takes the six terminal pairs of every device, and prints the worst with its device, pair and nets. A device added to a cell is therefore measured without an edit. The bench fails if a named cell has no devices, if a device pair has no peak in the record, if the record is cut short or garbled, or if a pair could not be evaluated in some run. Resistors and capacitors are not measured.

| Figure | tt | ss | ff | ss_wire2 | Limit |
|---|---|---|---|---|---|
| stress_v (V) | 0.741 | 0.706 | 0.784 | 0.706 | at most 0.81 |
| device and pair | N69, drain to gate | N69, drain to gate | N63, drain to source | N69, drain to gate | |
| nets | ring1_band0 and band0_on | ring1_band0 and band0_on | clk and vdd (vdco in the deck) | ring1_band0 and band0_on | |
| runs measured | 89 | 89 | 88 | 89 | |
| CPU time of the bench (s) | 408 | 426 | 397 | 422 | |

These come from `signoff sim signoff/akita.toml dco --corner X` at commit b244143, the DCO with its far plates at mid-supply, each corner in its own run on a machine loaded to 10 to 15 jobs on 8 cores, which inflates the CPU times. N69 is the band0 switch on ring1, and N63 is the PMOS of the second inverter of the clk tap. The row is met at every corner.

Before the revision, with every off far plate held at vdd through its resistor, the same bench gave 1.004 V at tt (N70, the band1 switch on ring1, drain to source) and 1.052 V at ff (N72, the band3 switch), at commit 551499a, because an off plate rode the ring's swing above vdd ("Design review", U3). In those runs at tt the bench took 295 s of CPU with the stress scripts and 294 s without them, so the measurement adds about 2 s a corner, within the spread of the machine's load.

### Stress fault

The fault dco_far_plates_at_vdd (signoff/parts/dco.toml) applies tests/faults/dco_far_plates_at_vdd.patch, a deliberate test patch that ties the lower bias resistor of every coarse far plate to vdd, so the off plates sit at vdd through R as before the revision. It is caught by `make dco-stress-check`, which builds the netlists and runs benches/dco_stress_check.py: one 3 ns run at ff, band 0, fine 0 and fine_sub 0 with dco driving outdrv into the lane and presc45 on div, through the same stress scripts as the dco bench. It fails when the peak is above the dco_stress limit read from the locked limits, and it fails outright if the run stops short or the record is incomplete.

| Run at commit b244143 | Wall time (s) | Lines printed |
|---|---|---|
| clean | 5.3 | dco stress: peak 0.7678 V on n.xdco.n47 (dco) drain to source, xdco.fine6_on and vdd_dco; dco stress check: PASS |
| patched, in a fresh clone that also built the netlists | 7.4 | dco stress: peak 1.0490 V on n.xdco.n73 (dco) drain to source, xdco.ring1_band4 and vss; dco stress: 1.0490 V across a device, above the limit of 0.81 V; dco stress check: FAIL |

Both runs took under 5 s of ngspice CPU. The fault's says text is "across a device, above the limit". With the return on vss_dco the patch ties those resistors to vdd in place of vss_dco, and the check gave the same peaks, 0.7678 V and PASS on the clean tree of commit 97dbf60 and 1.0490 V on N73 (xdco.ring1_band4 and vss_dco) and FAIL on a patched clone of commit e6ecf62. The whole signoff faults check was not run here.

## Duty cycle

The duty bench (benches/duty_bench.py, the command bench duty) measures the duty cycle of clk_out at 5.0 GHz over seeded threshold mismatch, untrimmed. Its deck is that of the preset finder, with dco driving outdrv into the lane (200 fF times cscale and the 1 fF output net times wscale) and presc45 on div, dividing by 4. The bench first finds the band and fine code for 5.0 GHz at the corner without mismatch, with the shared preset finder, and rounds the fine code to the nearest integer. It then runs fixed seeds, starting with seeds 1 to 24, the same at every corner (Seed count below).

The kit has no mismatch models, so for each seed the bench writes a copy of the netlist in which every FinFET of dco, outdrv and presc45 (175 devices since the DCO revision, 145 before) carries an instance parameter delvtrand. It is drawn from a normal distribution with a sigma of 30 mV/√nfin, from a generator keyed by the seed, the cell and the device name. A device therefore keeps its draw when the netlist is reordered, and a seed stands for the same die at every corner.

Each run starts from zero with uic, enables the ring at 150 ps and integrates with trap at a maximum step of 1 ps. The duty is the time that clk_out spends above vdd/2 in each of the first five whole periods (rising edge to rising edge) after 4.5 ns, averaged over the five. The far plates of the coarse bank start at zero and settle through their bias resistors with a time constant of about 0.8 ns at tt and 1.3 ns at ss, so the duty moves by 1 to 2% over the first nanosecond and by less than 0.05% after 4.5 ns. A run without mismatch at tt gave 49.446% with 0.5 ps steps, 49.442% with 2 ps and 49.352% with 4 ps. At ff on the revised DCO, 2 ps steps beat with the clock period and moved the duty of single periods by up to 0.14%, which the settling check below read as drift, while 1 ps steps kept single periods within 0.006% and the mean within 0.003% of a run with 0.25 ps steps (the failure note on the duty settling check and the time step). A run fails if its transient stops early, if the duty of the last period of the window differs from the first by more than 0.1%, if a period differs from their median by more than 5%, or if the frequency is more than 2% from 5.0 GHz. The bench prints the mean and the sample standard deviation over the seeds, and the mean less and plus three sigma as duty_low_pct and duty_high_pct.

### Seed count

The rows judge the mean less and plus three sigma, and a bound estimated from a few dozen seeds has a sampling error of its own. The bench takes that error as the standard error of the mean less three sigma (the same for the mean plus three sigma) of normal samples, with the sample sigma s of n seeds in place of sigma:

SE = s·√(1/n + 9/(2(n - 1)))

It uses the independence of the sample mean (variance σ²/n) and the sample sigma (variance about σ²/(2(n - 1))) of normal samples. At 24 seeds SE is 0.487 s.

The margin of a bound is its distance inside the limit, with the limits read from the rows duty_low and duty_high of the locked limits. The rule holds when each bound's SE is under a third of its margin. The bench runs seeds 1 to 24, checks the rule, and adds seeds in blocks of 8 (25 to 32, 33 to 40 and so on) until it holds or 64 seeds have run. The count depends only on the duties measured, so a corner gives the same count on every run. Each step prints its count, both bounds with their margins, SE and whether the rule holds. The bench prints the count as seeds and SE as bound_se_pct. When the rule still fails at 64 seeds, it says so in a plain line after the figures and exits normally, because duty_low and duty_high judge the bounds themselves. `--seeds N` runs exactly the first N seeds and skips the extension, for runs by hand.

Stopping at the first count at which the rule holds favours sets whose bound happens to lie far from the limit. In 20,000 sets of 64 normal samples with a sigma of 1% and a true low bound of exactly 45%, drawn with numpy and put through the schedule, the rule held in 3.2% of the sets, and the reported bound averaged 45.03%.

| Sigma of the duty (%) | 0.65 | 1.0 | 1.25 |
|---|---|---|---|
| SE at 24 seeds | 0.32 | 0.49 | 0.61 |
| SE at 64 seeds | 0.20 | 0.30 | 0.38 |
| Least margin for the rule at 24 / 64 seeds | 0.95 / 0.59 | 1.46 / 0.90 | 1.83 / 1.13 |

A corner at which the rule holds at 24 seeds costs what 24 seeds cost before the schedule, and each further block of 8 seeds costs about 100 s of CPU at 1 ps steps.

### Mismatch check

The bench opens with a one-device check at its corner. A 4-fin nmos_lvt and a 4-fin pmos_lvt, with half the supply on the gate and the whole supply across the channel, are each simulated with and without delvtrand = 30 mV, and the bench fails unless both drain currents move by at least 10%. A positive delvtrand lowers the threshold magnitude in this kit. A hand run of the same devices at tt showed the nmos threshold fall from 0.287 to 0.257 V and the pmos threshold from -0.251 to -0.221 V, and with the whole supply on the gate the currents rose by 6.5% (nmos) and 6.8% (pmos). An unknown instance parameter is an ngspice error, which fails the run.

| Drain current change at delvtrand = 30 mV (%) | tt | ss | ff | ss_wire2 |
|---|---|---|---|---|
| nmos_lvt, 4 fins | 39.85 | 36.11 | 39.05 | 36.11 |
| pmos_lvt, 4 fins | 40.43 | 30.21 | 47.25 | 30.21 |

### Results

| Figure | tt | ss | ff | ss_wire2 | Limit |
|---|---|---|---|---|---|
| band, fine code | 8, 57 | 2, 53 | 19, 58 | 2, 49 | |
| mean frequency over the seeds (GHz) | 5.006 | 5.006 | 5.005 | 5.005 | |
| seeds run (seeds) | 24 | 24 | 24 | 24 | |
| mean duty (%) | 49.62 | 48.98 | 50.03 | 49.01 | |
| sigma of the duty (%) | 0.559 | 0.636 | 0.513 | 0.642 | |
| mean less three sigma (%) | 47.95 | 47.07 | 48.49 | 47.09 | at least 45 |
| mean plus three sigma (%) | 51.30 | 50.89 | 51.57 | 50.94 | at most 55 |
| standard error of the bounds (bound_se_pct) | 0.272 | 0.310 | 0.250 | 0.313 | |
| bench CPU (s) | 381 | 439 | 439 | 390 | |

The figures come from `python3 benches/duty_bench.py --corner X --out DIR` at each corner on commit 274cd7d, the revised DCO with the clk tap at 20/16 fins, run two corners at a time on a machine shared with other runs. Both limits hold at every corner with margins of at least 2.07 points, and the rule holds at the first 24 seeds everywhere, so no corner ran more. The budget of 50 ± 4% with three sigma included ("Akita-forward architecture", Budgets) is met at every corner.

The bench CPU is that of the bench's own ngspice runs on the loaded machine. The 1 ps step costs about 13 s a seed against 7 to 8 s with 2 ps, so a corner now takes 380 to 440 s against 243 to 260 s before. A corner that ran all 64 seeds would take about 1,000 s.

### Before the DCO revision

| Figure | tt | ss | ff | ss_wire2 | Limit |
|---|---|---|---|---|---|
| band, fine code | 8, 72 | 2, 70 | 19, 68 | 2, 66 | |
| mean duty (%) | 49.46 | 48.87 | 49.88 | 48.87 | |
| sigma of the duty (%) | 1.085 | 1.228 | 0.995 | 1.242 | |
| mean less three sigma (%) | 46.21 | 45.18 | 46.89 | 45.14 | at least 45 |
| mean plus three sigma (%) | 52.72 | 52.55 | 52.86 | 52.60 | at most 55 |

These figures come from the duty bench at each corner in the whole CI run of commit 30fc301, with the clk tap at 5/4 fins, 24 seeds and 2 ps steps. The low bound cleared 45% by only 0.18 points at ss and 0.14 at ss_wire2, against a standard error of the bound of about 0.6 points.

The seed schedule was run at ss on that DCO with `python3 benches/duty_bench.py --corner ss --out DIR` on commit 680037e, still with 2 ps steps. Its first 24 seeds gave exactly the bound of the CI run. The rule failed at every step, and the bench ran all 64 seeds.

| Seeds at ss | 24 | 32 | 40 | 48 | 56 | 64 |
|---|---|---|---|---|---|---|
| mean less three sigma (%) | 45.184 | 45.011 | 45.163 | 45.410 | 45.370 | 45.236 |
| mean plus three sigma (%) | 52.551 | 52.466 | 52.282 | 52.106 | 51.956 | 51.997 |
| standard error of the bounds (points) | 0.598 | 0.522 | 0.445 | 0.381 | 0.347 | 0.332 |

At 64 seeds the mean was 48.617%, the sigma 1.127% and the mean frequency 5.0055 GHz, at band 2 and fine 70. duty_low held by 0.236 points, under the 0.996 that the rule needs. More seeds could not have mended this, since the error falls only as one over the root of the count, and the low bound needed the smaller sigma of the wider tap. The run took 527 s of CPU.

### Contributors

`python3 benches/duty_bench.py --corner tt --out DIR --sensitivity` runs the same deck without mismatch and then once for each device, with a one-sigma delvtrand on that device alone. It was run at tt before the DCO revision, with the clk tap at 5/4 fins and 2 ps steps. It gave 49.446% without mismatch, and the root sum of squares of the 145 shifts was 0.96 points against the sigma of 1.085 from the seeds. The run took 1204 s of CPU, and signoff does not run it. It was not repeated on the revised DCO.

| Devices at tt | Duty shift for one sigma (%) | Root sum of squares (%) |
|---|---|---|
| first inverter of the clk tap in dco (N61 and N62, 5 and 4 fins) | -0.575, +0.672 | 0.88 |
| second inverter of the clk tap (N63 and N64, 10 and 8 fins) | +0.099, -0.116 | 0.15 |
| ring stages (N53 to N60) | up to 0.14 each | 0.26 |
| outdrv (N1 to N8) | 0.11 at the first stage, 0.03 at the last | 0.21 |
| coarse and fine banks, code and enable drivers, div tap, presc45 | at most 0.004 each | 0.01 |

The first inverter of the clk tap takes the slow ring waveform of ring2, so a threshold offset there moves its rising and falling crossings in opposite directions, and its 4 and 5 fins gave the largest sigma of the path. A larger outdrv would remove at most its own 0.21 points in quadrature, which leaves the sigma near 1.06 points at tt. A run of the bench at ss on a copy of the netlists with both inverters of the clk tap at 20/16 p/n fins, and the div tap at 20/16 and 14/12 to load ring3 as ring2, gave a sigma of 0.64%, a mean of 48.96% and a low bound of 47.05% at band 2 and fine 74. That copy is not the design described here, and its tuning range was not run.

The same widening was then tried on the DCO of that time, with `signoff sim` of the dco bench at each corner on a copy. It gave a low bound of 47.04% at ss, but at ff 25 transients stopped with time steps too small and seven band and fine points gave no clock, which short runs of single points traced to the widened second inverter of the div tap driving presc45. The DCO revision therefore widened both inverters of the clk tap to 20/16 fins, kept the div tap at 5/4 and 7/6, and put a 15/12 dummy load on ring3 to match the clk tap's load on ring2. The sigma fell to 0.51 to 0.64 points (Results).
