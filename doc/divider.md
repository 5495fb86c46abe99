# Feedback divider

The feedback divider divides the DCO output by N = 4P + S, with P from 4 to 6 and S from 0 to 3, and gives the TDC its start edge (div_clk). It contains a dual-modulus prescaler (presc45), which divides by 4 or 5, and the swallow counters (swallow), which are clocked by the prescaler output and set its modulus. The SPICE level design/divider.spice joins the two. The prescaler is a leaf xschem cell. The swallow is a SPICE level (design/swallow.spice) of ten small leaf cells. The divider contains 191 FinFETs (33 in presc45 and 158 in swallow).

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| divider | in | in | DCO div output |
| divider | p0, p1, p2 | in | P in binary (p2 is the MSB), 4 to 6 |
| divider | s0, s1 | in | S in binary (s1 is the MSB), 0 to 3 |
| divider | div_clk | out | divided clock, to the TDC start input |
| presc45 | in | in | input clock |
| presc45 | mc | in | modulus control, high divides by 5, low by 4 |
| presc45 | out | out | prescaler output |
| swallow | clk | in | prescaler output |
| swallow | p0 to p2, s0, s1 | in | ratio inputs, each into its own input inverter |
| swallow | mc | out | modulus control to presc45 |
| swallow | div_clk | out | divided clock, retimed on clk |

Every cell also has vdd and vss. Inside the leaf cells every driven logic net carries 0.15 fF times wscale, the outputs included, so the nets between leaf cells carry theirs inside the cell that drives them and the SPICE levels add none. The divider level adds 1 fF times wscale on div_clk. The nodes inside a series stack are shared diffusion and carry no wire load.

## Prescaler

The prescaler is a divide-by-2/3 cell followed by a divide-by-2, in the arrangement of "Design and Optimization of the Extended True Single-Phase Clock-Based Prescaler" (Yu, Do, Lim, Yeo and Ma, IEEE Transactions on Microwave Theory and Techniques, 2006), Section IV. The 2/3 cell has two extended true single-phase clock (E-TSPC) flops clocked by in. Each has its gate merged into its first stage, and the first flop is blocked at its input while the cell divides by two. The cell contains 33 FinFETs.

Each flop has three stages.

| Stage | Pull-up | Pull-down | While in is low | While in is high |
|---|---|---|---|---|
| s1 | series PMOS stack of the inputs | clocked NMOS | rises if every input is low | held low, ratioed |
| s2 | clocked PMOS (1 fin) | NMOS on s1 (3 fins) | the inverse of s1, ratioed | holds |
| q | PMOS on s2 | clocked NMOS | rises if s2 is low | the inverse of s2 |

The output stage of the first flop is ratioed (3 PMOS fins against 1 clocked NMOS fin), and qa stays above 0.8 vdd while in is high and s2a is low. The output stage of the second flop has the s2b NMOS in series with the clocked NMOS and is ratio-free, because qb clocks the divide-by-2 and the qbn latch and needs a full swing.

A flop takes its new state on the rising edge of in, but a rising output comes early. When s1 rises in the low phase, s2 falls and q rises before the rising edge, while a falling output waits for the rising edge. The stack inputs of a first stage must therefore never turn on during the low phase. The outputs qa and qb only rise in that phase, and qbn comes from a clocked inverter that is transparent while in is high and holds while in is low.

With en the enable of the divide by 3, the 2/3 cell follows

| Flop | Next state | Stage 1 |
|---|---|---|
| first (qa) | en and qb | s1a rises when enb and qbn are low |
| second (qb) | NOR(qa, qb) | s1b rises when qa and qb are low |

While en is low, qa stays low and the second flop toggles, so the cell divides by 2. While en is high, the cell runs through (qa, qb) = (0, 1), (1, 0), (0, 0) and divides by 3. Every state that is not in the cycle enters it at the next clock edge. When enb is high, its PMOS at the top of the s1a stack cuts the only pull-up of s1a. s1a then stays low, s2a high and qa low, no stage of the first flop has a conducting path, and the first flop draws only leakage.

The early edge of qa reaches the stack of s1b in the low phase in which s1b evaluates. qa rises only when qb was high in the cycle before, and qb holds until the rising edge, so the qb device has already shut the stack. In runs of presc45 alone at 3.5, 6.0, 7.8 and 11 GHz, dividing by 4 and by 5 at tt, ss and ff, s1b stays below 0.08 vdd in every low phase in which qa rises. The early edge of qb is kept from s1a by the qbn latch. With a static inverter in its place, qbn fell late in the same low phase and s1a and s2a were left at intermediate levels at the rising edge.

The divide-by-2 is a TSPC toggle flop clocked by qb with output t, and out is t inverted. Its first stage is a PMOS stack of N18 (gate t, at vdd) and N19 (gate qb). t rises while qb is high, so the stack node c_x1 floats as N18 turns off and is coupled above vdd. N18 therefore has one fin, which lowered that peak from 0.817 to 0.807 V (a copy of the bench's prescaler deck at ff, 2.0 GHz dividing by 4, with the step capped at 1 ps). Because qb rises in a low phase of in, out follows a falling edge of in, and so does div_clk. The mode gate gives enb = NAND(mc, t). t changes in a low phase too, but only in one in which qbn is high and the s1a stack is already off. The swallow counters change on the rising edge of out (t falling), and the 2/3 cycle that starts there divides by 2 whatever mc is. The next 2/3 cycle divides by 3 if mc is high. mc must therefore settle within 2 input cycles of the rising edge of out. When it is high, that output period lasts 5 input cycles.

## Swallow counters

The swallow contains six TSPC flops clocked through a two-inverter buffer (ck), and static gates.

| Counter | Bits | Function |
|---|---|---|
| P count | c2 to c0 | counts down, loads P in the cycle after c = 1 |
| S count | r1, r0 | loads S with P, then counts down to 0 and holds |
| retiming | retime | captures the load state (c = 1) on ck |

The load state is tc = (c = 1), and mc = (r ≠ 0). In every output period of P prescaler cycles mc is high in the first S cycles, so the period is 5S + 4(P − S) = 4P + S input cycles. div_clk is the retiming flop output through a 4-fin inverter. It rises one clock-to-output delay after a rising edge of the prescaler output, so its delay from the falling DCO edge that causes it is the same for every N. It stays high for one prescaler period (4 or 5 input periods, at least 800 ps at 5.0 GHz).

The counters have no reset and are self-starting. Any P count reaches the load state within 7 prescaler cycles (0 counts down to 7), and the load sets the S count and, one cycle later, the retiming flop. From any power-up state every div_clk edge after the first load is correct, which takes at most 9 prescaler cycles (about 2 output periods).

## Leaf cells of the swallow

| Cell | Function | FinFETs | Instances |
|---|---|---|---|
| swallow_dff | TSPC flop, q = d, qn | 11 | 6 |
| swallow_inv1, swallow_inv2, swallow_inv4 | inverters of 1, 2 and 4 fins | 2 | 5, 2, 2 |
| swallow_nand2 | mc from the S count | 4 | 1 |
| swallow_nand3 | load state decode | 6 | 1 |
| swallow_aoi22 | XOR of c1 and c0 | 8 | 1 |
| swallow_xdec | inverted MSB of the decrement | 12 | 1 |
| swallow_oai22 | load or decrement of each P bit | 8 | 3 |
| swallow_oai23 | load or saturating decrement of each S bit | 10 | 2 |

The load-state NAND3 takes c1b on its top device, next to tcb, c2b in the middle and c0 at the bottom. The PMOS devices have one fin, the outer NMOS devices two and the middle one a single fin. In the count from 4 to 3, c1b falls while c2b and c0 are still low. On the middle device it would turn off with both stack nodes floating, and its channel charge and overlap would couple them below vss while tcb is at vdd (0.88 V across the top device at ff before the change). On the top device it turns off a stack node that is still near tcb. c2b is a dynamic TSPC output and dips when ck rises, so its middle device has one fin against the two-fin outer devices, which halves its overlap with the stack nodes.

## Verification

The bench divider is a command bench (benches/divider.sh) that runs two decks, so that the prescaler sweep does not simulate the swallow counters. Both feed the input from a 50 Ω pulse source with edges of a quarter period through a kit inverter of the size of the DCO div buffer (7 PMOS and 6 NMOS fins).

benches/divider_prescaler.sp drives mc from a source through two inverters and loads out with the swallow clock input (a 2-fin inverter and its wire loads). The grid runs from 1.5 to 11.0 GHz in steps of 0.5 GHz. Each point starts from the power-up state of uic, and passes when each of the 4 output periods that follow the first rising edge of out after two output periods lasts 4 (or 5) input periods within ±0.25. fmax is the highest grid point up to which every point from 3.5 GHz passes, and fmin the lowest down to which every point from 3.5 GHz passes, so a figure of 11 or 1.5 is the end of the grid. The power is the mean current of the prescaler supply over the judged output periods at 6.0 GHz, times vdd.

benches/divider_ratio.sp runs the whole divider for every N from 16 to 24 at an input of N × 250 MHz, with div_clk loaded by a 4-fin inverter (the TDC start input) besides the 1 fF of the divider level. The ratio inputs come through 100 Ω with 20 ps edges. Every N starts with uic from its own power-up state, set by .ic on the P count, the S count, the retiming flop and two prescaler nodes (P counts 0, 7, 3, 6, 2, 5, 1, 4 and 0 for N = 16 to 24). Two whole div_clk periods are judged, starting after the P count has surely loaded once, and each must last N input periods within ±0.25. The deck also prints the high time of div_clk at N = 20 and, for every N, the delay from the rising input edge to the rising edge of div_clk.

The kit can abort a transient with "Timestep too small". The time step is capped at 6 ps, an aborted run is repeated once with half the step, and a second abort fails the bench.

The planted fault of the divider (the S count's load inputs crossed) is judged on a short bench, `make divider-ratio-check`: benches/divider_ratio_check.py runs the same ratio deck at tt for N = 17 and 18 alone, one ratio of each S that the fault swaps, in 30 to 38 s, and fails when either miscounts.

## Results

Measured with `signoff sim signoff/akita.toml divider --corner CORNER` at commit cdd8f37. The CPU time is the user time of that command.

| Figure | tt | ss | ff | ss_wire2 | Limit |
|---|---|---|---|---|---|
| div4_fmax_ghz | 11 | 11 | 11 | 11 | ≥ 7.8 |
| div5_fmax_ghz | 11 | 11 | 11 | 11 | ≥ 7.8 |
| div4_fmin_ghz | 1.5 | 1.5 | 1.5 | 1.5 | ≤ 3.5 |
| div5_fmin_ghz | 1.5 | 1.5 | 1.5 | 1.5 | ≤ 3.5 |
| ratio_errors | 0 | 0 | 0 | 0 | 0 |
| div4_power_ratio | 0.7377 | 0.7451 | 0.7340 | 0.7580 | ≤ 0.60 (stretch) |
| div4_power_uw | 17.21 | 11.65 | 26.09 | 12.63 | none |
| div5_power_uw | 23.32 | 15.63 | 35.55 | 16.66 | none |
| div_clk_high_ps | 804 | 807 | 802 | 810 | about 667 or more |
| div_clk_delay_ps_n16 to n24 | 191.1 to 149.7 | 213.4 to 171.5 | 174.7 to 133.8 | 235.4 to 193.4 | none |
| stress_v (V) | 0.8146 | 0.7659 | 0.8699 | 0.7332 | ≤ 0.81 |
| CPU time of the bench (s) | 171 | 182 | 269 | 192 | about 180 |

Every grid point from 1.5 to 11.0 GHz passes at every corner, so the prescaler range is limited by the grid and not by the circuit. The delay is measured for each N at its own input frequency, from the rising input edge that precedes the rising edge of the prescaler output by less than one input period. The prescaler output follows a falling edge of in, so each figure contains half an input period (125 ps at N = 16, 83 ps at N = 24). Less that half period, the delay from the falling edge of in to the rising edge of div_clk is 64.9 to 67.9 ps at tt, 87.7 to 88.8 ps at ss, 49.7 to 50.4 ps at ff and 109.2 to 110.4 ps at ss_wire2 over every N. In a run of the whole divider at ss with a 7.8 GHz input and N = 23, mc settles 0.48 input cycles after the rising edge of the prescaler output, against the 2 cycles that the prescaler allows. The bench exceeds its CPU budget at ff.

The prescaler draws about 2.8 times the power of the former ratio-free TSPC cell (17.2 µW against 6.2 µW at tt dividing by 4), mostly as short-circuit current in the ratioed stages. The gate charge of the clocked devices is drawn from the driver of in and is not part of the prescaler supply.

The stretch goal on the power ratio is not met. In a run at tt and 6.0 GHz with a separate supply for each group of devices, the blocked first flop draws below 0.01 µW when dividing by 4. The second flop draws 14.5 µW dividing by 4 and 11.8 µW dividing by 5, because qb rises once in every 2 input cycles in the first case and twice in 5 in the second, and each rise costs about the same short-circuit charge. The first flop draws 8.9 µW when dividing by 5, since it switches once in 5 input cycles. A ratio of 0.60 would need the first flop to draw more than the rest of the prescaler together when dividing by 5.

### Device stress

Both decks measure the peak voltage across any two terminals of every FinFET of presc45 and the swallow's leaf cells over all of their runs, as the dco bench does ("DCO and output driver", Device stress). The prescaler sweep measures presc45 alone, the ratio runs every cell, and the bench prints the worst of both as stress_v. The devices of the input inverter, the mode-control inverters and the loads belong to the decks and are not counted.

| Figure | tt | ss | ff | ss_wire2 | Limit |
|---|---|---|---|---|---|
| stress_v before, commit b6ad65a (V) | 0.8212 | 0.7576 | 0.8811 | 0.7548 | at most 0.81 |
| stress_v, commit cdd8f37 (V) | 0.8146 | 0.7659 | 0.8699 | 0.7332 | at most 0.81 |
| set by, cdd8f37 | c1b to vss in the first 2 ps of a ratio run | c1b to vss in a ratio run | presc45 N19, c_x1 to s1c | presc45 N2, a_x to s1a | |
| worst of the prescaler sweep, cdd8f37 (V) | 0.8056, presc45 N2 (a_x and s1a) | 0.7551, presc45 N2 | 0.8699, presc45 N19 | 0.7332, presc45 N2 | |
| NAND3 N4, tcb to m1 (V) | 0.8212 before, 0.780 after | | 0.8811 before, 0.847 after | | |

The figures come from `signoff sim signoff/akita.toml divider --corner X` at the commits named. The row is met at ss and ss_wire2 and missed at tt and ff. The failure note on the divider devices above the stress limit gives the causes and the attempts, and the short runs behind them.

At tt the ratio deck's start sets the figure. Each run starts from uic with c1b at vdd and the flops' precharge nodes at 0, and c1b is coupled above vdd within 2 ps. With c1b on the top device of the NAND3 the rising tcb adds to this, so that peak rose from 0.801 V to 0.815 V. Besides it, presc45 N2 (qbn and s1a) reaches 0.8136 V in the ratio runs at tt at both commits, so tt is not met by the NAND3 change alone.

At ff the dynamic nodes of presc45 are pushed 0.03 to 0.08 V past the rails by their own clocks. The bench's 6 ps step reads them about 0.06 V high (N19 at the 2.0 GHz point dividing by 4 gives 0.870 V with the bench's step and 0.807 V with 1 ps), but with 1 ps presc45 N2 still reaches 0.857 V in steady operation at 10.0 GHz dividing by 5.
