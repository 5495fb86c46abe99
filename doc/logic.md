# Logic

The logic of the PLL is one synthesisable SystemVerilog top, akita_top, in rtl/. It holds the register block, akita_regs, and the loop's sequencer and filter, akita_logic. The loop enables the DCO, finds the band by counting divider edges against the reference, presets the integrator from the counts, pulls the loop in, measures the loop gain g and the band step H, sets the PI gains from g, and then tracks, declares lock, hops the band as supply and temperature drift, and restarts on loss of lock. Every register except the divider-edge counter is clocked by ref_clk and reset asynchronously by rst_n.

| Module | File | Function |
|---|---|---|
| akita_top | rtl/akita_top.sv | product top, the register block and the loop |
| akita_regs | rtl/akita_regs.sv | APB registers, their synchronisers and the loop's hold |
| akita_logic | rtl/akita_logic.sv | sequencer, preset and gain arithmetic, band register, band hop |
| tdc_decode | rtl/tdc_decode.sv | TDC word to the signed code e |
| phase_detector | rtl/phase_detector.sv | reference edge counter, slip detection, extended detector |
| edge_counter | rtl/edge_counter.sv | Gray-coded div_clk edge counter and its two synchronisers |
| band_search | rtl/band_search.sv | successive approximation of the band and the two final counts |
| divider | rtl/divider.sv | sequential restoring divider, one quotient bit a cycle |
| loop_trim | rtl/loop_trim.sv | open-loop ramp pairs that measure g |
| band_step_meter | rtl/band_step_meter.sv | band-step readings that measure H, after the trim and before every hop |
| lock_detect | rtl/lock_detect.sv | lock and loss-of-lock conditions |
| pi_filter | rtl/pi_filter.sv | PI filter, the fine, sub-LSB and integrator registers, the sub-LSB bank's error feedback and the dither of a held integrator |

## Register block

Software reaches the loop through an APB3 slave in its own clock domain, bus_clk, reset by bus_rst_n. The configuration registers drive the override inputs of akita_logic, which the benches and bring-up use to preset the loop. They are quasi-static: software writes them while the loop is held (CTRL.HOLD) or while rst_n is low, and they pass into the ref_clk domain without synchronisers. A transfer takes no wait states (pready is always high).

### Ports of akita_top

akita_top has the ports of akita_logic below, except the override inputs and lock_lost_clear, which come from the register block, and adds the bus.

| Port | Direction | Width | Function |
|---|---|---|---|
| bus_clk | in | 1 | register bus clock, up to 250 MHz, asynchronous to ref_clk |
| bus_rst_n | in | 1 | asynchronous reset of the registers, active low |
| psel, penable, pwrite | in | 1 each | APB3 select, enable and direction |
| paddr | in | 6 | byte address, paddr[1:0] ignored |
| pwdata | in | 32 | write data |
| prdata | out | 32 | read data, 0 on an error response |
| pready | out | 1 | always high |
| pslverr | out | 1 | error response in the access phase |

### Register map

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | read/write | [0] HOLD, [1] BAND_OVR, [2] INT_OVR, [3] GAIN_OVR | 0 |
| 0x04 | RATIO | read/write | [7:0] N, 16 to 24. Reads also give [10:8] P = N/4 and [13:12] S = N mod 4 | 20 |
| 0x08 | BAND | read/write | [4:0] band used with BAND_OVR | 16 |
| 0x0C | INTEGRATOR | read/write | [22:0] integrator preset used with INT_OVR, UQ7.16 fine code | 0x400000 (64.0) |
| 0x10 | GAINS | read/write | [11:0] Kp (UQ2.10), [27:16] Ki (UQ0.16), used with GAIN_OVR | 0 |
| 0x14 | STATUS | read, [5] write 1 to clear | [3:0] state, [4] locked, [5] LOCK_LOST (sticky), [10:8] error_code | 0 |
| 0x18 | CODES | read | [4:0] band, [14:8] fine, [23:16] H (band_step), [27:24] fine_sub | |
| 0x1C | TRIM | read | [11:0] trim_g, UQ1.11, 0 until measured | |
| 0x20 | GAINS_USED | read | [11:0] Kp in use, [27:16] Ki in use | |
| 0x24 | ID | read | 0x414B4631 | 0x414B4631 |

An access to an address above 0x24 gets pslverr, reads 0 and changes nothing. So does a write to CODES, TRIM, GAINS_USED or ID. A write of RATIO with N outside 16 to 24 (the whole low byte is compared, so 48 is not taken as 16) gets pslverr and leaves N as it was. Writes to STATUS bits other than 5 are ignored without an error, and a write of 0 to bit 5 does nothing. The core's own check of P and S (error 1) stays, but the bus can no longer reach it.

### Clock domains

HOLD resets the loop asynchronously, in the same instant as it is written, and only its release is synchronised: HOLD enters the loop's reset directly and also through two ref_clk flops, reset by rst_n, so the loop stays in reset for every cycle that HOLD is set, whatever rst_n does, and leaves it two or three reference edges after HOLD is cleared. HOLD is a bus register, cleared by bus_rst_n and not by rst_n, so a pulse of rst_n leaves it set. With HOLD low, as after reset, the loop leaves reset on the edge of rst_n itself. A write of 1 to LOCK_LOST flips a toggle in the bus domain, which two ref_clk flops and an edge detector turn into the one-cycle lock_lost_clear of akita_logic. Every status bit read by the bus passes two bus_clk flops. A field read while it changes can mix old and new bits, so software reads a moving field, such as fine in lock, twice and keeps a value read twice alike.

### Reset to lock from software

Software holds the loop (HOLD = 1), writes RATIO and clears the override bits, then releases HOLD. The sequencer then runs the band search, the integrator preset, pull-in, the trim and the H measurement of the sequence below, and STATUS.locked rises about 4 µs later. A bench that starts from presets writes RATIO, BAND, INTEGRATOR, GAINS and the override bits of CTRL while rst_n is low, and releases rst_n. The bring-up code and its error codes are described in "Loop bring-up", section Bring-up code.

## Ports of akita_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | reference clock |
| div_clk | in | 1 | divider output, clocks the edge counter only |
| rst_n | in | 1 | asynchronous reset, active low |
| word | in | 17 | word[15:0] = therm[15:0], word[16] = early, from the retiming flops (falling edge of ref_clk) |
| ratio_p, ratio_s | in | 3, 2 | divider counts, N = 4P + S |
| band_override | in | 1 | skip the band search and use band_value |
| band_value | in | 5 | band used with band_override |
| integrator_override | in | 1 | preset the integrator from integrator_value instead of the counts |
| integrator_value | in | 23 | UQ7.16 fine code |
| gain_override | in | 1 | skip the trim and track with kp_value and ki_value |
| kp_value | in | 12 | UQ2.10 |
| ki_value | in | 12 | UQ0.16 |
| lock_lost_clear | in | 1 | clears lock_lost at the next edge |
| band | out | 5 | DCO coarse band, higher is slower |
| fine | out | 7 | DCO fine code, higher is slower |
| fine_sub | out | 4 | DCO sub-LSB code, 6.5 units a fine code, higher is slower, 0 outside TRACK, LOCK and HOP |
| dco_en | out | 1 | DCO enable, high runs |
| p, s | out | 3, 2 | divider counts |
| state | out | 4 | sequencer state, see below |
| locked | out | 1 | lock declared |
| lock_lost | out | 1 | sticky, set when lock is lost |
| error_code | out | 3 | see below |
| code | out | 5 | signed TDC code e consumed at the last edge on which the loop ran |
| early | out | 1 | early bit of the same word |
| integrator | out | 23 | UQ7.16 |
| kp, ki | out | 12, 12 | gains in use, UQ2.10 and UQ0.16 |
| trim_g | out | 12 | measured g, UQ1.11, 0 until measured |
| band_step | out | 8 | H in whole fine codes, 0 until the band search estimates it, then measured |

## Operation

### Sequence from reset

| Cycles (ref_clk) | State | Action |
|---|---|---|
| 1 | IDLE | check N, take p and s, raise dco_en at band 16 and fine 64 |
| 16 | START | DCO start-up |
| 605 or 737 | SEARCH | five steps of 4 settling and 64 counting cycles, then the chosen band and the next slower one, 4 and 128 cycles each, and at an end band that misses the ratio at fine 64 the same band with fine at its own end, 4 and 128 cycles |
| 25 | PRESET | divider computes the integrator preset |
| 22 to 315 (mean 87) | PULLIN | PI filter with acquisition gains on the extended detector until 16 codes in a row lie within ±2 |
| 148 to 169 (mean 151) | TRIM | triangle pairs that measure g, the loop closed between pairs |
| 17 | GAIN | divider computes 1/g, then Kp and Ki |
| 23 to 72 (mean 29) | STEP | coarse and fine readings of H |
| 32 to 34 | TRACK | trimmed gains, lock after 32 codes within ±2 |
| | LOCK | tracking with band hops |
| 24 or more a hop | HOP | reading of the band step of the coming hop, locked held |

The cycle ranges are those of the 63 lock cases of tests/logic/tb_akita_sequence.sv (every N from 16 to 24 at 4 start phases, and g from 0.11 to 0.67 at 4 integrator fractions), run with `make logic-sequence` on commit 51bbe2b. Lock came 901 to 1183 cycles after reset (3.60 to 4.73 µs), with a mean of 964 cycles (3.86 µs).

Around the fitted block models the budget is set by the logic bench. In the run of the Logic bench section below, the 288 lock cases at the ss, tt, ff and ss_wire2 fits locked 3.551 to 4.044 µs after reset, with a mean of 3.77 µs, and the 16 cases at the band-end variants in 3.98 to 4.49 µs. The worst case was the edge_fast fit at N = 16 with start phase 3, which leaves 0.51 µs of margin to 5 µs.

### Band search

The edge counter is a 10-bit Gray counter clocked by div_clk. Two flops clocked on the falling edge of ref_clk synchronise it, so in lock the count is sampled 2 ns away from the divider edge, and the value is converted to binary in the reference domain. A count over a window is the difference of two samples. A second pair of flops on the rising edge of ref_clk gives the count at the reference edge itself, which only the extended detector uses, in Gray code.

The search starts at band 16 and decides one bit a step, from bit 4 down. A count of 64 or more over 64 cycles (DCO too fast, or exact) keeps the bit, so a tie goes to the slower half. The result r and r + 1 (30 and 31 when r is 31) are then counted over 128 cycles each, and the band whose count is nearer 128 is kept, the slower one on a tie.

A ratio is declared out of reach only after the end band has failed with fine at its own end. When band 0 counts below 128 at fine 64, band 0 is counted once more over 128 cycles with fine at 0, and when band 31 counts above 128, band 31 is counted with fine at 127. A count that still misses ends in error 2 (band 0) or error 3 (band 31). Otherwise the end band is kept, and the preset is taken from its two counts (see below). Judging the end bands at fine 64 alone threw away the part of their range beyond fine 64, about a third of a band at the slow corners (the failure note on the end bands judged at fine 64).

### Integrator preset

With c the 128-cycle count of the kept band and c_fast, c_slow the counts of the pair, the preset is

    I = 64 + H'·(c - 128)/(c_fast - c_slow)

with |c - 128| limited to c_fast - c_slow, and I clamped to 0..127. H' is the band step estimated from the same counts,

    H' = 140·(c_fast - c_slow)/N

limited to 33..111, so the preset moves fine by 140/N codes for each count of c away from 128. The factor is N times the fine codes per count of a 128-cycle window, which is 31.25 ps over the period step of one fine code. The fits of the present DCO give 119 to 141 at ss and ss_wire2, 153 to 167 at tt and 181 to 189 at ff (the step constant printed by the logic bench for each fit, over every N), and 140 keeps the preset error near that of one count of c at every corner. Each count is good to one edge, and a count of c is 5 to 10 fine codes, so the preset lies within about one count's worth of codes of the target. H' is the value of band_step from the end of the search until the band step is read. The constant 140 is a figure of the present DCO and must follow its fine law. The quotient is taken to 16 fraction bits.

At an end band kept with fine at its own end, the two counts of that band at fine 64 (c) and at its end (c_end) set the preset instead:

    I = 64 - 64·(128 - c)/(c_end - c)    (band 0, fine 0 reaching the ratio)
    I = 64 + 64·(c - 128)/(c - c_end)    (band 31, fine 127 reaching it)

### Pull-in and the extended detector

The phase detector counts reference edges and compares the count with the falling-edge divider count. Their difference is held as a baseline when pull-in starts. When the divider has gained cycles the extended error is +8, and when it has lost cycles it is -8, whatever the TDC reads, so the error never changes sign while cycles slip and the loop must wind the slipped cycles back. Only this falling-edge difference declares a slip, so a divider edge near the reference edge never does.

While the difference equals the baseline the divider edge lies within half a period of its reference edge, and the TDC line reads it only within its 16 thresholds. Because div_clk is high for one prescaler period (about 800 ps at 5 GHz) and the taps and the early flop sample its level, an empty line comes both from a late divider and from one that is early by more than the pulse width, and early reads 0 in both cases. The detector therefore takes the side from the counts. The falling-edge count less the rising-edge count of the same reference cycle is the number of divider edges in the half period after the reference edge, so it is 1 when the divider is late and 0 when it is early. Both counts come through their synchronisers two cycles after their samples, one cycle behind the word.

| Word (no slip) | Extended error |
|---|---|
| ones from stage 0 up, 1 to 15 of them | the TDC code |
| full line | +8 |
| ones at the top of the line only (therm[0] low, therm[15] high) | +8, since the falling edge of the divider pulse is in the line |
| empty line after a word with 1 to 15 ones from stage 0 up | -8, since the phase has just left the line on the late side |
| empty line otherwise | -8 when the half-period count is 1, else +8 |

With this, the error has the sign of the unwrapped phase everywhere in the cycle, and the only sign change is at the TDC's zero. With the bare TDC code the phase could rest half a period away, where the empty line with early low gave -8 and the falling-edge count gave +8 just beyond it. Pull-in uses Kp = 1.0 and Ki = 0.061 (codes 1024 and 4000), which are stable for g up to 0.7. Pull-in ends after 16 consecutive errors within ±2, and after 1000 cycles without that the band search restarts. The extended error is also used in TRIM, GAIN, STEP, TRACK and LOCK, but not with both presets, where the loop runs on the bare code.

### Trim of g

The trim opens the loop with the integrator held and moves fine by a step D for 4 cycles, by -D for 8 and by D for 4 more, then closes the loop. The phase follows a triangle of 4·g·D codes either side of its start, so the slope is read over both halves of the TDC line. The 17 codes consumed from the cycle after the first step to the cycle after the last are weighted by

    w(k) = 51·f(k) + 16·(k - 8),    k = 0..16

where f is the triangle (0 to 4, down to -4, back to 0). The second term makes the weights orthogonal to a steady drift, since the integrator held after a short closed spell is often a quarter code off. The bare triangle read g 17% low at g = 0.5 for that reason. A pair gives A = 2440·g·D. The pairs alternate in sign.

D is in quarter codes. Each cycle of a quarter of the pattern takes its share of the step in whole codes, so the 4 cycles of a quarter move fine by exactly 4·D. The held integrator's own fraction is spread in the same way by the filter (see PI filter), so neither adds a drift. The first pair uses D = 1 and only sets the step for the others. From its g = A/2440 the later pairs take D = 0.9/g, 1.1/g and 1.3/g in turn, rounded to a quarter code and limited to 1..8, so the phase moves by about 0.9, 1.1 and 1.3 codes a cycle. The fitted TDC's bins alternate in width from stage to stage, and with one speed for every pair each pair sampled the same places in them, so the errors did not average out (-7.4% to +8.0% in the logic bench). A step of one or half a code a cycle is avoided, because it puts every sample at the same place in its TDC bin. The largest step can't give 1.3 codes a cycle below g = 0.165, so a first reading below A = 402, zero or less included, is taken as 402. Below that g the steps stay 5.5, 6.75 and 8 codes, and the three speeds keep their ratio (0.59, 0.73 and 0.86 codes a cycle at g = 0.108). Limiting each step on its own ran every pair at 8 codes below g = 0.11, and at g = 0.108 one logic bench case read g 8.7% low (the failure note on the trim pairs at one speed at low g). D is the largest step that meets its speed, so it is (Q + 1)/2 quarter codes for the quotient Q of the speed's limit by the first reading, which a six-bit restoring division gives over the three cycles after the pair ends, two bits a cycle from registered inputs. The next pair starts no sooner than four cycles after the pair ends. An earlier form tried all 28 steps with one product each in the pair's last cycle: 5,952 of the 13,906 cells of a generic Yosys synthesis of akita_top (1,619 now), and the worst setup path of the flow, from word. A pair starts only after 3 consecutive codes within ±1. A pair in which any word is saturated is dropped and D is lowered by half a code, and the cut also applies to every later pair. The trim ends after 7 usable pairs or 12 attempts, and

    1/g = 610·ΣD / ΣA    (D in quarter codes)

over the pairs after the first is computed to 12 fraction bits. The gains are Kp = round(1024·0.165/g) and Ki = round(65536·0.0025/g), each limited to 4095, and trim_g = round(2048·g) follows from a second division. No usable pair after the first, or ΣA ≤ 0, ends in error 4.

In the logic bench run of the Logic bench section below, the 60 trim cases (g from 0.108 to 0.671 at integrator fractions of 0, 0.25, 0.5 and 0.75) read trim_g within -5.59% and +2.98% of the model's g. In the 63 lock cases of tests/logic/tb_akita_sequence.sv, whose TDC has equal bins, trim_g was within -5.5% and +4.9% on commit 51bbe2b.

### Measurement of H

Both readings step the band by one and fine by a trial step the other way, upwards (band + 1, fine - trial) when fine is 64 or more and downwards otherwise. The first reading, after the trim, takes as its trial the band step from the search's spread and the trimmed g, H'' = 4.8·(c_fast - c_slow)/g (the band step in TDC codes a cycle, 31.25·(c_fast - c_slow)/LSB, for an LSB of 6.5 ps), limited to 33..64. The product is summed from the top ten bits of 1/g over ten cycles, in GAIN as the divider produces them and in pull-in from the 1/g of the gain override. A band cycle moves e by g·(H - trial), and a reading saturates once that passes about 6 codes, so the trial must lie within about 6/g codes of H. A fixed trial of 64 did so on the first DCO (H of 72 to 75), but with the present DCO H runs from 36 at ff to 67 at ss, and at ff with g up to 0.77 the readings saturated (the failure note on the band-step reading at ff). The first reading is skipped at an end band whose fine code lies on the side it can't step from (band 0 below 64, band 31 from 64 up), and H stays the estimate H' there until a hop reads its own step. The coarse reading holds the step for one cycle and gives H1 = trial ∓ Δe/g from the change of e over that cycle. The fine reading alternates the trial step with a cycle at the own band and fine moved by H1 - trial, for 4 such pairs, then repeats 8 cycles with neither. Each band cycle moves e by about g·(H - 64) away from its start and each own-band cycle brings it back, so a reading that starts on the side of zero the band cycle moves towards (e below 0 upwards, above 0 downwards) takes the own-band cycle first. Otherwise a reading from e = -1 at g = 0.59 and H = 74 saturated at every attempt and the coarse value was kept. The first part drifts the phase by 4·g·(H1 - H) plus the integrator's drift, the second by the drift alone, so

    H = H1 ∓ ((Δe1 - Δe2)/4)/g

where the upper sign belongs to the upward step. A reading starts only when e is within -1..2 (upward) or -2..1 (downward). A fine reading that saturates is dropped, and after 4 such attempts the coarse value is kept. The fine reading's last code is registered, and its product is taken in the cycle after it, in which done is set (see Timing after word). H outside 33..111 ends in error 5. In the 63 lock cases H was within 1.9 codes of the model's band step, and 2 of their 69 fine readings saturated and were repeated. The reading's own resolution is about 2/(4g) codes, because the residual comes from three TDC codes, so the 2-code check of that bench has little margin.

The band step differs from one transition to the next by a few codes (65.2 to 68.3 codes in the tt fit), so every hop reads the step of its own transition first, in HOP. The reading runs from the present fine code, in the direction of the hop. The coarse step moves fine by the last H instead of the trial, and the fine reading steps the band with fine moved by the coarse H itself and holds the own band with fine unchanged between those steps. Fine stays within range because it is within 16 codes of the end it moves away from, and e moves by g times the error of the last H or of the coarse H, a code or two, instead of g·(H - 64). A reading outside 33..111 keeps the last H.

### Lock, loss of lock and band hop

Lock is declared after 32 consecutive consumed codes within ±2 in TRACK. In TRACK and LOCK, 4 saturated words in a row or any slip is a fault. A fault in lock sets lock_lost, which stays set until lock_lost_clear is high at an edge (a fault in the same edge wins). After a fault the integrator returns to 64 and the band search restarts at band 16 with the DCO running.

When fine is above 111 at an edge in TRACK or LOCK, the band rises by one and fine and the integrator drop by H in that edge. Below 16 the band falls by one and both rise by H. Band 31 and band 0 do not hop.

Before each hop the sequencer goes to HOP and reads H for that transition, named by its faster band. The loop runs with the trimmed gains whenever the reading does not hold the integrator, and locked, the fault conditions and lock_lost act as in LOCK. The reading takes 24 reference cycles when e is inside its start window at once, and the integrator is held for 18 of them. The sequencer then returns to TRACK or LOCK, and the hop follows at the first edge at which fine is still in the zone. A reading serves one hop. The held cycles drift the phase by the loop's steady error under a frequency ramp times Kp·g each cycle, so a ramp that leaves a steady error above about 1.5 codes can saturate the reading and lose lock. The logic bench's drift leaves 0.25 codes, and tests/logic/tb_akita_sequence.sv about 0.55.

In the tt drift case of the logic bench run below, the six hops used H of 66, 68, 67, 66, 68 and 65 codes against fitted steps of 65.5, 67.2, 67.2, 65.5, 68.2 and 65.2, and peaked e at +4, +4, -3, -3, -2 and -2.

### Overrides

With band_override and integrator_override both high, the top behaves as the first loop's logic did. At the first rising edge after reset it loads band_value and integrator_value (fine = rounded integrator), takes p and s and raises dco_en. The next edge is skipped, because its word was sampled while the DCO was stopped. From the edge after that the PI filter runs on the bare TDC code, with kp_value and ki_value when gain_override is high, and after a trim when it is low. The H measurement and the band hop are not run. The slip detector takes its baseline at the first edge at which the divider count is nonzero, once the first divider edge has passed the synchroniser, and slips are ignored until then. Faults clear locked and set lock_lost but do not restart anything, so the bench keeps its presets. div_clk should still be connected, since without divider edges the TDC saturates and no lock is declared.

With band_override alone, the search is skipped and pull-in starts at band_value and fine 64 after the 16 start-up cycles, and the H measurement and band hop are not run. With integrator_override alone, the search runs and the integrator is loaded from integrator_value. With gain_override alone, the trim is skipped, 1/g is taken from kp_value (1/g = kp_value/(1024·0.165)) for the H measurement, and the loop tracks with kp_value and ki_value. The 1/g is taken in the first cycle of pull-in, so a write of GAINS later in pull-in changes the gains in use at once but not the H measurement's 1/g and trial.

## State encoding

| state | Name |
|---|---|
| 0 | IDLE |
| 1 | START |
| 2 | SEARCH |
| 3 | PRESET |
| 4 | PULLIN |
| 5 | TRIM |
| 6 | GAIN |
| 7 | STEP |
| 8 | TRACK |
| 9 | LOCK |
| 10 | HOP |
| 15 | ERROR |

## Error codes

An error stops the sequencer and lowers dco_en until reset, and locked stays low.

| error_code | Cause |
|---|---|
| 0 | none |
| 1 | ratio invalid (P outside 4..6, or N = 4P + S outside 16..24) |
| 2 | band 0 slower than the ratio even at fine 0 (its count at fine 0 below 128) |
| 3 | band 31 faster than the ratio even at fine 127 (its count at fine 127 above 128) |
| 4 | trim found no usable ramp pair, or a slope of the wrong sign |
| 5 | measured H outside 33..111 |

## Formats

| Quantity | Format | Notes |
|---|---|---|
| e, code | signed 5 bits, -8..+8 | ones - 8, saturated with the sign of early |
| integrator, integrator_value | UQ7.16 | fine codes |
| kp, kp_value | UQ2.10 | 0 to 3.999 |
| ki, ki_value | UQ0.16 | 0 to 0.0625 |
| 1/g (internal) | UQ4.12 | 16 bits |
| trim_g | UQ1.11 | TDC codes per reference cycle per fine code |
| band_step | unsigned 8 bits | H in fine codes |
| edge counts | unsigned 10 bits, modulo 1024 | |

## Decoder and filter

### Decoder

The code is e = ones - 8, where ones is the number of set bits of therm. Counting ones makes the code independent of the bit order, so a bubble at the edge of the thermometer (two neighbouring stages swapped) leaves the code unchanged, and a single lost or extra bit moves it by one. When the line is full or empty (16 or 0 ones) the count gives no sign, and the code saturates at +8 if early is high and at -8 if it is low. A positive code means the divider edge came early, so the DCO is fast.

### PI filter

At every edge on which the loop runs, the filter computes

    fine = clamp(round(I + S + Kp·e), 0, 127)
    I    = clamp(I + S + Ki·e, 0, 127)

where e is the TDC code (e' of the next section in TRACK, LOCK and HOP), fine uses the integrator value from before the edge and S is a whole number of codes (zero except at a band hop, where S = -H or +H, so fine and the integrator move together). A positive e raises fine, which loads the ring and slows it. Rounding is half up. Both clamps act on every edge, so the integrator cannot wind up beyond the fine range.

In TRACK, LOCK and HOP the rounding is replaced by the sub-LSB bank below, whose mean follows the target. With plain rounding a target that lay on a whole code left a dead zone, in which a phase error of two codes gave Kp·e under half a code and was removed by the integral path alone, over about 66 cycles, and the phase could wander to three codes after lock was declared (the failure note on the lock hold at a whole fine code).

While the integrator is held outside those states (trim ramps and the first band-step reading) the filter leaves I unchanged and sets fine = clamp(floor(I + S + r), 0, 127), where r starts at one half in the first held cycle and then keeps the fraction of I + S + r. The first held cycle is therefore rounded, and over the held cycles fine averages I + S, so the held fraction never drifts the phase by more than g codes. In the other cycles outside TRACK, LOCK and HOP r is one half, so the code is rounded and a calibration reading does not depend on a residue left before it.

### Error in TRACK, LOCK and HOP

In the states that drive the sub-LSB bank the filter takes e' in place of the code e:

| e | e' |
|---|---|
| -8 to -2 | e + 1/2 |
| -1 | -1/4 |
| 0 | +1/4 |
| +1 to +8 | e + 1/2 |

The TDC reads 0 over a whole LSB, and the bank sets the DCO finer than the TDC can see. With e' = e the phase drifted inside code 0 with no correction until it crossed a threshold, and the loop settled into a slow limit cycle of about one LSB peak to peak, with tones of -20 to -35 dBc at 0.1 to 2.4 MHz in the model. The added half code leaves e' a single sign change, at the threshold between codes -1 and 0, and the loop settles there with the code alternating between -1 and 0. This is half an LSB below the middle of code 0, where it settled before.

Each proportional step at that threshold moves the phase by g·Kp·|e'| LSB in a cycle, and with the loop's latency the phase swings round the threshold in a cycle of a few reference periods, with tones at 19 to 56 MHz in the model. With levels of ±1/2 this cycle gave -44.4 dBc at tt, and the levels are halved to ±1/4, which halves its amplitude. The model's spur runs then give -49.5 dBc at tt, -49.2 at ss, -49.9 at ff and -46.0 at ss_wire2 at the worst of their eight settled fractions, and at most 0.61 ps rms of deterministic time error (the failure note on spurs at any offset, second attempt, which gives the runs). The steps either side of it are 1 1/4 codes and all others one code, so e' rises by three codes from code -2 to code +1 as e does, and an error of a few codes sees the gains that the trim set.

The early flop is not used here. In the fits of every corner its threshold lies 0.8 to 1.3 LSB below code 0 (-1.32 ps against 7.31 to 14.07 ps at tt), so early is high throughout code 0 and can't split it. A form that moved every code half a code towards early's side was built and measured. It puts a second step at early's threshold, which raised the model's bandwidth at tt to 12.16 MHz, above the 12 MHz limit.

In quarter codes e' is 4·e plus a remainder of 0 to 3, so each product is the product with the code shifted by two bits plus kp or ki times that remainder. The products carry two fraction bits more than kp and ki, and the integrator keeps two fraction bits below its 16 inside the filter, cleared by a load and at either clamp. The integrator port shows the upper 23 bits. The lock detector, the trim, the band-step readings, the band search and pull-in read the integer code, and outside these three states e' = e, so the calibration does not change.

### Sub-LSB bank

In TRACK, LOCK and HOP the filter's fraction below the fine LSB drives the DCO's sub-LSB bank, fine_sub, of 4 bits. Its unit is one fin of load, 1/6.5 of a fine code by design, so the code the DCO sees is fine + fine_sub/6.5 and the bank spans 2.3 codes. The logic counts 13/2 units a code. In a held cycle of HOP the target is I + S, and otherwise I + S + Kp·e'.

Fine keeps its place, moved by S, as long as the integrator I + S lies 5/13 to 25/13 of a code above it, 2.5 to 12.5 units of the bank. An integrator outside that window sets fine to round(I + S - 15/13), which puts the integrator 4.25 to 10.75 units up the bank, about the middle of its 15, and fine is clamped to 0..127. The bank's target t = 6.5·(target - fine) then carries the proportional term on top of the integrator. Because the window is judged against fine + S, a band hop or a band-step reading moves fine by exactly S and leaves the bank where it was. In lock fine moves only when the integrator itself has left the window, at least 1.75 units (0.27 code) from where the last move put it.

#### Recentring on the integrator

The proportional term is left out of the choice of fine. A code of -2 or +1 gives e' = -1.5 or +1.5, which is 1.5·Kp·6.5 units of the bank: 2.9 at tt and 3.8 at ss_wire2 with Kp = 0.165/g from the committed fits' true g (codes 300 and 404), and 4.07 at ss_wire2 with the Kp of 427 that the logic bench's own trim set in one run. When the window was judged on the target with that term, a move left the target as little as 0.75 unit from the window's edge, so one such code moved fine and the opposite code moved it back. Each move lands on the fine bank's weight errors (the lowest fine bit is 0.914 of a code), 0.4 to 0.5 MHz that the logic does not know, a phase transient of about 1.5 ps, and codes of -2 occur in lock on transistors ("Design review", Review of the DCO revision, W4). The integrator alone moves by Ki·e' a cycle, 0.06 unit for e' = 1.5 at ss_wire2, and the alternating codes cancel in it exactly.

The bank can't give that swing room at every place of the integrator. Its 15 units would have to hold the 6.5 units over which a move spreads the integrator, the error feedback's swing of ±2.5 units and a proportional swing of ±4 units, 19.5 units in all. The swing is therefore clipped at the bank's ends. While t lies within -2 to 17 units (-4/13 to 34/13 of a code above fine), fine stays and the bank takes t, limited to 0 to 16.25 units before the quantizer, which clamps its code to 0..15 and its stored errors to ±1 unit. With the integrator 4.07 to 10.93 units up the bank, nearly the whole range a move leaves it in, a code of -2 or +1 at ss_wire2 keeps t inside the bank, and at the window's ends it loses at most 1.6 units (0.24 code) of its proportional step in that cycle. Beyond those limits fine is set to round(target - 15/13), as a large error needs its whole proportional step. At the ss_wire2 gains a code of +2 does so only with the integrator more than 10.2 units up the bank, and a code of -3 only with it less than 4.8 units up. The next edge judges the integrator against the new fine and moves fine again, to round(I + S - 15/13), unless the integrator lies in the window. The limits hold codes of -2 and +1 without a move for Kp up to (2 + 2.5)/(1.5·6.5) = 0.46 (code 472), that is for g down to 0.36. At a smaller g such a code can still move fine near the window's ends.

The model bench at ss_wire2 on the committed fit (`python3 benches/model_bench.py --corner ss_wire2 --out RUN --params tests/cases/model_fit_ss_wire2.txt`, 187 s of CPU in the model, spur and noise parts of the new run and 202 s in the old) gave 10.01 MHz and 0.73 dB on commit d37d10c against 9.82 MHz and 0.87 dB on commit 92bed08 before it, with lock at 3.614 µs, spur_any at -47.13 dBc and 0.71 against 0.73 ps of deterministic time error in both. The model bench was not run at the other corners with this logic.

The bank's code comes from second-order error feedback of t,

    w = t + 2·ε1 - ε2,    fine_sub = clamp(floor(w + 0.5 ± 0.25), 0, 15),    ε0 = w - fine_sub

so the bank's error reaches the DCO shaped by (1 - 1/z)², and the mean of fine + fine_sub/6.5 follows the target. The ±0.25 is a one-bit dither from a 15-bit LFSR (x^15 + x^14 + 1), set to 0x4A5D by rst_n and stepped on every cycle that drives the bank, so a still target leaves no short pattern. The quantizer alone leaves |ε| ≤ 0.75 unit and a swing of about ±2.5 units about t. In lock, with codes -1 and 0 (e' of ±1/4, at most 1.1 units at Kp = 0.66), a move leaves more than that room on either side. The stored errors are limited to ±1 unit, a limit that acts only when the bank clips at an end, so the state can't wind up. t is carried to 11 fraction bits of a unit, from the target's top 10 fraction bits of a code. The first-order feedback on fine alone that the filter had before toggled two fine codes in a pattern of period 1/α, with tones of about -35 dBc at α·f_ref ("Akita-forward architecture", Sub-LSB dither).

Outside TRACK, LOCK and HOP the bank is held at 0 with both errors cleared, and fine means what it meant before the bank, so the band search, pull-in, the trim, GAIN and the first band-step reading (STEP) run as they did. A load (reset, fault, restart of the search) clears them too. On entering TRACK the first edge moves fine to round(I - 15/13), or to round(target - 15/13) when the proportional term leaves the limits, and the bank to the rest, so the code the DCO sees does not jump. The LFSR keeps its state from one lock to the next until rst_n.

The bank's offset above the new fine code is registered on the same ref_clk edge as fine, from the word consumed at that edge, and fine_sub is formed from it in the half period after the edge (see Timing after word). Cycle by cycle fine_sub holds what a register at the edge would hold, so the logic's simulations see the latency of fine alone.

| Quantity | Format | Resolution | Value at g = 0.25 |
|---|---|---|---|
| kp | UQ2.10 | 1/1024 (0.33% at Kp = 0.3) | 676 (0.6602) |
| ki | UQ0.16 | 1/65536 (0.3% at Ki = 0.005) | 655 (0.009995) |
| integrator | UQ7.16 | 1/65536 fine code | preset from the counts or integrator_value |

The gains follow from the measured g as Kp = 0.165/g and Ki = 0.0025/g, and the codes are round(1024·Kp) and round(65536·Ki).

### Timing after word

The retiming flops launch word on the falling edge of ref_clk, and the falling-edge count of the divider is captured on the same edge, so every path from either to a register of the loop must settle within the rest of that half period. These paths run through the TDC decode and the extended detector into the filter's products, the offset above the fine code kept or set on the integrator, the swing limits, the choice of fine and the offset above it, and into the integrator, the trim and the band-step meter's coarse reading. The window test and the move on the integrator are formed from the registers alone.

Three parts are kept out of the half period. The bank's quantizer, its error feedback and its dither act on the offset registered at the edge, in the half period after it, and the stored errors and the LFSR are registered at the following edge. The detector compares the falling-edge count with its own reference count and with the rising-edge count in Gray code, since equality needs no conversion, and converts the count to binary only for the sign of a slip, as a prefix tree of exclusive-ors four gates deep. The band-step meter registers the fine reading's last code and takes its product in RESULT, the cycle in which done is set, so the step is written together with done as before.

| Register | Width | Content |
|---|---|---|
| fine | 7 | fine code |
| integrator | 23 | UQ7.16 |
| integrator_quarter | 2 | the integrator's two bits below its 16 fraction bits |
| residue, held_before | 16, 1 | fraction carried by a held integrator, and whether the last cycle was held |
| bank_offset | 20 | offset of the target above fine in 1/1024 of a code, signed, 0 outside the bank's states |
| bank_mode | 2 | what the bank does until the next edge: 0 cleared, 1 driven from bank_offset, 2 kept |
| last_sub | 4 | the bank's code of the last cycle, driven while kept |
| error_1, error_2 | 14, 14 | the bank's errors of the last two driven cycles, in 1/2048 of a unit |
| lfsr | 15 | dither LFSR |

fine_sub is therefore a combinational output. It settles after fine, and its bits can change more than once before they do. The codes' output constraint bounds it at 2 ns after the edge ("Logic flow", section Constraints). On the routed block of the flow bench's run of commit 46af71f (failure note on the bank's setup path), report_checks at the slow corner with the extracted parasitics gives 1.28 ns from the clock edge for fine_sub and 0.29 ns for fine. The later bank code is a delay in the bank alone, at most the 2 ns of the constraint, which at the loop's 10 MHz bandwidth is a phase lag of at most 360°·10 MHz·2 ns = 7.2° (4.6° at 1.28 ns), and it applies only to the part of a correction below a fine code that the bank carries. No simulation of the loop includes it, since the behavioural, model and transistor loops all see fine_sub change at the edge.

## Reset values

| Register | Value |
|---|---|
| state | 0 (IDLE) |
| band | 16 |
| fine | 64 |
| fine_sub | 0 |
| integrator | 64.0 |
| dco_en | 0 |
| p, s | 5, 0 |
| locked, lock_lost, error_code | 0 |
| code, early | 0 |
| kp, ki (in IDLE) | 1024, 4000 (acquisition gains) |
| trim_g | 0 |
| band_step | 0 |
| edge counters and synchroniser | 0 |

The div_clk counter is reset asynchronously by rst_n. Reset is released while dco_en is low, so div_clk is quiet then.

## Verification of akita_logic

The following were run with Icarus Verilog 13.0, Verilator 5.046 and Yosys 0.69.

| Command | What it runs | Result |
|---|---|---|
| make logic-override | tests/logic/tb_akita_override.sv, the first loop's testbench ported to akita_logic with every override high, and the sub-LSB bank at a still integrator 0.02, 0.5 and 0.98 of a code above 70 | 4,328 checks pass on commit d37d10c (and on 4d57245) |
| make logic-sequence | tests/logic/tb_akita_sequence.sv, the top in a behavioural loop | 575 checks pass on commit d37d10c (and on 4d57245) |
| make logic-regs | tests/logic/tb_akita_regs.sv, the register block in akita_top: reset values, presets reaching the core, refused ratios, error responses, HOLD with a pulse of rst_n and its synchronised release, the sticky bit and its clear | 85 checks pass on commit f25c7ea (and on 4d57245) |
| make logic-lint | verilator --lint-only -Wall on akita_top | no warnings on commit d37d10c (and on 4d57245) |
| make logic-compare | the restructured modules and the whole of akita_logic beside their earlier RTL on seeded random inputs, and the serial trial beside its parallel form ("Logic flow", section Logic size) | no difference in the PI filter (3,000,000 cycles) and the whole loop (1,000,000 cycles) on commit fd2022d, with fine chosen on the integrator alone copied into the reference filter by hand, and the divider's 3,000,000 cycles (the meter, trim and register block were not run again, their RTL and references unchanged); no difference on commit 4d57245 against the references with the meter's step set in RESULT by hand, and on commits 185bb7b and 506fe50 (see "Logic flow", section Logic size, for each module's run); the serial trial matches its parallel form in all 65,600 checks |
| make logic-trim-lock | tests/logic/tb_akita_trim_lock.sv, the top from reset through the trim to lock, with the reference started as the loop deck starts it | passes on commit f25c7ea (trim_g 1062, Kp 326, Ki 316, lock at cycle 202) |
| make logic-synth | yosys read_slang and synth -top akita_top | 9,296 generic cells on commit f25c7ea with fine chosen on the integrator alone, 9,142 on commit 4d57245 with the bank's offset registered and the Gray comparisons (9,087 on f1d0f7f before them), 8,993 on commit 5fbf7fb with the half-code error in lock (9,054 on f5515bd with the products taken on e' directly, 8,782 on 6d63eb5 before it), 8,782 on 816a145 with the sub-LSB bank (8,048 on 506fe50 before it, 8,030 on 185bb7b, 8,691 on 51bbe2b), no problems reported |

The reference copy of the trim in tests/logic/reference carries the raised first reading by hand, so the comparison checks the trim's structure and not that change.

The behavioural loop of tb_akita_sequence.sv has a DCO whose period is a fixed part plus band and fine terms linear in the code, fine + fine_sub/6.5 (the ring's period follows its load), a divider of N DCO periods whose output is high for 4 DCO periods (5 when S is not 0), as the prescaler makes it, and a TDC whose 16 taps and early flop sample the div_clk level at thresholds of (k - 7.5) LSB and 0 before the reference edge (LSB 8 ps), with the word delivered on the falling edge. An ended pulse therefore reads as an empty line with early low, as in the cell. It is a unit-test model, not the fitted block models. Its cases are every N from 16 to 24 at 4 start phases with g from 0.38 to 0.62 and H from 72.5 to 77, and g of 0.11, 0.2, 0.27, 0.4, 0.61 and 0.67 at N = 20 with the target at fractions 0, 0.25, 0.5 and 0.75 of a fine code. Each must lock within 1250 cycles with no error, read g within ±8% and H within 2 codes, preset the integrator within 13 codes of the target fine code, give g·Kp and g·Ki within 9% of 0.165 and 0.0025, keep the target fine within 64 ± 52, and give no pull-in error whose sign differs from that of the divider's phase, at every cycle without a slip where the divider edge is 0.1 to 1.9 ns from its reference edge. The bench also checks that lock follows 32 quiet codes, an invalid ratio, a DCO too slow at band 0 and one too fast at band 31 (errors 1, 2 and 3 with no lock), a loss of lock from a 2 ps period step with its sticky bit, relock and clear, a slow drift of the DCO (0.0005 ps a cycle) over 3 band hops with the bands below the starting one slowed by 4 fine codes, so that the first hop's step differs from the one read after the trim, with lock held and |e| below 8 (peak |e| of 5 after the first hop), and a reset in mid-search. tb_akita_override.sv also requires lock after 64 quiet codes with its divider starting 2.5 ns after the edge that follows dco_en. Its tracking checks take the code fine + fine_sub/6.5 within 4/6.5 of a code of the filter's I + Kp·e' at every edge, since the bank's error feedback swings about 3 units round it, and the integrator exactly. With a still integrator 0.02, 0.5 and 0.98 of a code above 70 and codes 0 and -1 in turn it requires, over 256 cycles, that fine does not move, that the bank stays within 1 to 14 and moves, and that the mean code lies within 0.005 of the integrator (70.0192, 70.4994 and 70.9796 on commit d37d10c, with the bank at 4 to 10, 7 to 13 and 3 to 10).

tests/test_logic_bench.py runs the four testbenches and their make targets. It requires the register bench to fail on ten planted bugs in copies of akita_regs (a ratio read from five bits, so that 48 wraps to 16, N = 25 accepted, unmapped addresses answered, ID writable, LOCK_LOST cleared by a write of 0, HOLD ignored, its release not synchronised, or its synchroniser reset by rst_n as it was before, P taken from the wrong bits, Kp and Ki swapped), and, each other bench to fail on planted bugs in copies of the RTL: for the first loop and the override path, the proportional sign, a doubled integral gain, the saturation sign, an unknown reset value of fine, a dropped enable and a missing skipped edge, and for the override path the override gains ignored, the ratio ignored, the levels of codes -1 and 0 swapped or left at ±1/2, and the half code left out of the error in lock; for the sequence, the slip detector's sign, the sign of the downward band hop, g read at twice its value, the sign of the H correction, the band-0 error dropped, lock declared after 16 quiet codes, the half-period count ignored or of the wrong sign, the top-of-line word read as a code, the rising-edge count taken a cycle early, slips taken from the rising-edge count, hops without a reading of their own step, a reading credited to the wrong transition, the trim's weights without their drift term, the trim's step left at one code, the later pairs' steps not taken from the first pair's reading, and the preset's offset from 64 taken with the wrong sign; and for the override path, the slip baseline taken before the first divider edge. A held integrator rounded instead of dithered passes the sequence bench, whose TDC bins are equal. With the earlier detector, which used the TDC code unless a cycle had slipped, the sequence bench fails 39 of 433 checks, and 15 cases give pull-in errors against the phase.

### Logic bench

`python3 benches/logic_bench.py --work RUN --jobs 2` was run on commit 51bbe2b, and again on commit 506fe50 with the same figures, reading the committed fits tests/cases/model_fit_ss.txt, _tt.txt, _ff.txt and _ss_wire2.txt made by `make fits` on commit a0680c8, after the TDC fit from settled sweep cycles. Its figures are in "Logic bench", section Figures: 0 failures of 425 cases and no listed miss, lock within 3.55 to 4.49 µs of reset, trim_g within -5.59% to +2.98% of the true g. With the half-code error in lock it was run on commit bae81dc, with 0 failures of 428 cases and no listed miss, the worst lock at 4.49 µs and trim_g within -5.59% to +2.98% of the true g ("Logic bench", section Figures). `python3 benches/logic_bench.py --work RUN --jobs 1` on commit 4d57245, with the bank's offset registered, and on commit f1d0f7f before it gave the same run log for every case, apart from the path of the bench's source, with 0 failures of 428 cases, no listed miss, the worst lock at 4.435 µs and trim_g within -4.16% of the true g at worst. The fits had been made again since the run of bae81dc.

With fine chosen on the integrator alone, `signoff sim signoff/akita.toml logic` on commit b1878fd gave 0 failures of 429 cases, no listed miss and no unknown output, the worst lock at 4.435 µs, trim_g within -4.16% of the true g, and the swing case at the ss_wire2 fit with Kp 421 and Ki 408 from its own trim: no fine move inside the window over 1,477 cycles, with the integrator seen from 2.506 to 12.461 units above fine ("Logic bench", section Figures). The bench took 192 s of CPU and 125 s of wall time.

The model bench's own runs on the fits (`python3 benches/model_bench.py --corner X --out DIR --params tests/cases/model_fit_X.txt`, lock from reset at N = 20 with bandwidth and peaking) were repeated at ss_wire2 alone with this logic (section Recentring on the integrator). The last such runs, on the logic and fits of 71f1e3b, gave lock times of 3.734 to 4.118 µs, 9.9 to 11.6 MHz and at most 1.43 dB at ss, tt and ff.

`signoff sim signoff/akita.toml flow` on commit d37d10c, with fine chosen on the integrator alone, routed with no violation and gave setup slack of +0.1207 ns at the slow corner and +0.587 ns at the fast one, hold slack of +0.0379 ns and +0.0188 ns, and 0.83 mW at the typical library (0.762 mW slow, 1.08 mW fast), against +0.1197 ns, +0.0207 ns and 0.826 mW in the CI run of commit df851e3. Its synthesis gave 10,467 cells (890 flip-flops) against 10,174 on commit 46af71f, and 12,411 cells after the route. The added cells are the second rounding and the swing limits, since the move on the integrator and the one on the target are both formed. The bench took 2,543 s of CPU and 2,078 s of wall time with two threads.

Not run: a gate-level simulation. The flow's earlier runs of this logic are in "Logic flow", section Results. A generic Yosys synthesis of akita_top (`make logic-synth`) gives 8,030 cells on commit 185bb7b against 8,728 on commits 848eb11 and 5dde223, 9,238 at commit cf3199d and 9,554 at commit ea97233. The transistor loop runs akita_top through the cosim shim, which writes the presets into the register block ("Closed loop on transistors").

## Co-simulation

The transistor benches run akita_top in ngspice through d_cosim. The shim is the host: it writes the presets into the register block over the bus during the reset pulse. A refused write, or a release of rst_n before the writes are done, stops the logic with an error line in the ngspice log and an error record in both of its files. The shim, its bridges and the trace it writes are described in "Closed loop on transistors", section Logic in the deck.
