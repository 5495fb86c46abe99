# Divider devices above the stress limit

The first divider bench runs with the stress measurement gave stress_v = 0.821 V at tt and 0.881 V at ff, against at most 0.81 V (`signoff sim signoff/akita.toml divider --corner X` at commit 551499a). Both were set by N4 of swallow_nand3, the load-state decode, from drain (tcb) to source (the stack node m1). At commit b6ad65a the same command gave 0.7576 V at ss and 0.7548 V at ss_wire2.

## Cause

Every device above the limit sits on a node that floats while the gate of a neighbouring device switches, so the gate's overlap and channel charge push the node past a rail. At ff the supply is 0.735 V, so a node pushed 0.075 V beyond a rail while a terminal of the same device sits at the other rail breaks the limit.

In the NAND3 (then c2b on the top device, c1b in the middle, c0 at the bottom) c1b falls in the count from 4 to 3 while c2b and c0 are still low. The middle device turns off with both stack nodes floating, and m1 was coupled to -0.144 V at ff while tcb sat at vdd. In presc45 the stack node c_x1 of the TSPC divide-by-2 floats above vdd when t rises while qb is high, and in the first E-TSPC flop a_x floats above vdd when enb rises while qbn is high, while s1a is pushed below vss by the falling edge of in.

## Attempts

| Attempt | Change | tt | ss | ff | ss_wire2 |
|---|---|---|---|---|---|
| none (551499a, b6ad65a) | | 0.821 | 0.7576 | 0.881 | 0.7548 |
| 1 (cdd8f37) | NAND3 inputs c1b, c2b, c0 from the top, its middle device one fin, presc45 N18 one fin | 0.8146 | 0.7659 | 0.8699 | 0.7332 |

The figures are stress_v in volts from `signoff sim signoff/akita.toml divider --corner X` at the commit named. The input order was chosen from short runs of a copy of the bench's ratio deck at ff with the step capped at 1 ps, for N = 16, 20 and 24 (or N = 16 alone where marked), which gave these NAND3 peaks of tcb to m1:

| NAND3 inputs from the top, middle device | Peak (V) |
|---|---|
| c2b, c1b, c0, two fins (before) | 0.884 (N = 16) |
| c1b, c2b, c0, two fins | 0.825 |
| c1b, c0, c2b, two fins | 0.969 |
| c2b, c1b, c0, one fin | 0.860 (N = 16) |
| c1b, c2b, c0, one fin (attempt 1) | 0.821 (N = 16) |

The same cells with the former input order (c2b, c1b, c0 from the top, middle device one fin) gave 0.8136 V at tt, set by presc45 N2, and 0.8699 V at ff with the NAND3 at 0.859 V, against 0.847 V for attempt 1 (`signoff sim signoff/akita.toml divider --corner X` on a worktree of cdd8f37 with that one line changed, not committed).

After attempt 1 the NAND3 is met at tt (0.780 V) and still above the limit at ff (0.847 V in the bench). Its remaining peak comes in the state c = 2, where only the middle device is on and both stack nodes float. c2b is the qn output of a TSPC flop, and it dips by about 0.13 V at ff each time ck rises, which couples the stack nodes below vss.

At tt the figure is now set by the start of every ratio run, with presc45 N2 (qbn to s1a) at 0.8136 V in the same runs right behind it. The deck starts from uic with c1b at vdd and the flops' precharge nodes (s2) at 0, and within 2 ps s2 charges and couples c1b to 0.8146 V at tt and 0.8645 V at ff. A deck that also set s2 of the six flops to vdd at the start lowered that peak at ff from 0.849 to 0.821 V (attempt 1, 1 ps, N = 16), but then the prescaler's first cycles reached 0.849 V on N2 (a_x to s1a). This change of the deck was not merged, because it would lower the figure without a change of the circuit, and the start state is the bench's to decide.

At ff the figure is set by presc45 N19 (c_x1 to s1c) at the first rise of t, 0.6 ns into the 2.0 GHz point dividing by 4. The bench's 6 ps step reads this pair about 0.06 V high. In the same point with 1 ps, N19 reaches 0.817 V before attempt 1 and 0.807 V after it, against 0.877 and 0.870 V with the bench's step, and with 6 ps s1c alternates from step to step (-0.044, +0.027, -0.016 V) after t rises, which is the ringing of the trapezoidal rule and not of the circuit.

A copy of the prescaler deck at ff with the step capped at 1 ps (attempt 1, its first 39 points, stopped before the end) shows presc45 above the limit in steady operation as well. At 10.0 GHz dividing by 5, enb rises while qbn is high, a_x floats and is coupled to 0.82 V, and with s1a at -0.038 V after the falling edge of in N2 sees 0.857 V. qbn is coupled up to 0.79 V when qb rises, which gives N15 0.842 V (qb to qbn). The TSPC first stages of the swallow flops (N2, s1 to x1) reach 0.809 to 0.811 V in the 1 ps ratio runs.

A second attempt, not merged, went for the first E-TSPC flop's nodes, in a copy of the prescaler deck at ff, 10.0 GHz dividing by 5, with the step capped at 1 ps (the point of the highest steady peak). Each line is the highest pair of presc45 in that run.

| Attempt 2 variant (on top of attempt 1) | Highest pair (V) |
|---|---|
| attempt 1 alone | 0.856, N2 a_x to s1a |
| N1 one fin | 0.847, N2 qbn to s1a |
| N1 and N3 one fin | 0.841, N15 qb to qbn |
| N1 and N16 one fin | 0.851, N2 qbn to s1a |
| N1, N3 and N16 one fin | 0.838, N2 qbn to s1a |

Every change moved the peak to the next floating node of the same flop by a few tens of millivolts at most. qb floats above vdd when s2b rises in the low phase, qbn floats below vss when in falls and above vdd when qb and then in rise, and s1a floats below vss when in falls, each by 0.03 to 0.08 V at ff. The sizes were left as they are, because none of the variants came near the limit and N3 at one fin weakens the ratio that holds s1a low against a conducting stack.

## Status

Not fixed. Two attempts are recorded, the second in short runs only, and the row divider_stress stays in the pending list. It is met at ss and ss_wire2 and missed at tt, where the start of the ratio runs and presc45 N2 are above the limit, and at ff. At ff the dynamic nodes of the E-TSPC and TSPC stages are pushed 0.03 to 0.08 V past the rails by their own clocks in steady operation, which leaves no margin against a limit 0.075 V above the supply, so sizing alone is unlikely to meet it. A prescaler whose nodes are never left floating while a neighbouring gate switches (static or current-mode latches) would be the third attempt. The bench's 6 ps step and its start state also need a decision, because they read the prescaler about 0.06 V high at ff and set the figure at tt.

## Attempt 3, not merged

A static prescaler was built and run outside the main line (commit 55162ac of a separate clone): presc45 from three master-slave flops with transmission-gate latches, swallow_dff the same flop with its own clock inverter, an off device on every stack node of the static gates (4 fins, 6 on the NAND2), and the step of both divider decks capped at 3 ps, which reads within 0.005 V of 1 ps runs where 6 ps read up to 0.025 V high. `signoff sim signoff/akita.toml divider --corner X` at that commit gave stress_v of 0.7572 V at tt, 0.7144 at ss, 0.8005 at ff and 0.6945 at ss_wire2, every ratio right at every corner, and a highest steady pair at ff of 0.787 V in 1 ps copies of the ratio deck. The ff figure is set by presc45's node t in the first 100 ps of the uic start, and a copy that ramps the supply in 200 ps and starts the clock at 400 ps peaked at 0.7876 V.

It was not merged, for three reasons found in the same runs. The highest input dividing by 5 fell to 10.5 GHz at ss and 8.0 GHz at ss_wire2 against at least 7.8, most likely through the off devices on the prescaler's next-state gates (a version without them divided by 5 at 11 GHz at ss_wire2). The bench took 492 to 520 s of CPU a corner, 8.2 to 8.7 minutes of wall time against its 10, with the machine shared. And the larger divider (286 FinFETs against 191, and one more gate fin on the DCO's div output) was not run in the dco, duty, model, loop and agree benches that carry it. The next step is the same static prescaler with about 2-fin guards on its next-state gates (0.788 V at ff in a short run), then those benches and the CI time.

## Status after attempt 3

Three attempts are recorded. The row stays in the pending list with the figures of the CI run of the main line, until a static prescaler is merged with its speed margin and bench time.
