# Loop bring-up

## Bring-up code

The bring-up code in sw/ is C11 and brings the loop from reset to lock through the register block (Logic, section Register block). It programs N, holds and releases the loop, leaves the band search, the trim of g and the measurement of H to the logic, waits for lock with a bounded count of reference cycles, and reads back the codes and gains. Every call returns one of the error codes below. The code uses no heap, no library beyond string.h and no hardware other than the platform interface, so the same source runs against the simulated register block and on a host CPU.

| File | Contents |
|---|---|
| sw/akita_regs.h | register offsets, fields, sequencer states and the logic's error codes |
| sw/akita_bringup.h | platform interface, loop record, error codes and the functions below |
| sw/akita_bringup.c | the functions |

### Platform interface

| Member | Function |
|---|---|
| context | pointer passed back to every call |
| read32(context, offset, value) | reads the 32-bit register at byte offset from the block's base, returns nonzero when the transfer ended with a bus error (pslverr) |
| write32(context, offset, value) | writes a register, returns nonzero on a bus error |
| wait_ref_cycles(context, cycles) | returns after at least that many reference cycles |

The platform adds its own base address to the offset. The code never waits on anything but wait_ref_cycles, so its time-outs are counts of reference cycles.

### Functions

| Function | Action |
|---|---|
| akita_bringup(platform, N, loop) | the whole sequence below, from any state of the loop |
| akita_wait_lock(platform, limit, loop) | polls STATUS until lock, a logic error read twice alike or limit waited cycles |
| akita_read_loop(platform, loop) | reads STATUS and CODES (each twice alike), TRIM and GAINS_USED into loop |
| akita_take_lock_lost(platform, was_lost) | reads the sticky LOCK_LOST bit and clears it when set |
| akita_status_name(status) | short name of an error code, as the bench prints it |

The loop record (struct akita_loop) holds N, state, error_code, locked, lock_lost, band, fine, H (band_step), trim_g, Kp, Ki and the reference cycles waited until lock or error was read.

### Sequence

1. N is checked against 16 to 24, and the pointers against NULL. Nothing is read or written before this check.
2. ID must read 0x414B4631.
3. CTRL is written with HOLD set. STATUS is read every 4 reference cycles until two reads in a row show IDLE, unlocked and no error, for at most 32 cycles, because HOLD reaches the loop two or three reference edges after the write and STATUS follows through its own flops.
4. RATIO is written with N and read back. N, P = N/4 and S = N mod 4 must read as written.
5. CTRL is written with 0, which releases the loop with every override off. The logic then searches the band, presets the integrator, pulls in, trims g, measures H and tracks (Logic, section Sequence from reset).
6. STATUS is read every 8 reference cycles. A nonzero error_code is read again until two reads in a row agree, and the agreed error_code ends the wait with the error of the table below. Locked ends it with success. After 1500 waited cycles (6 µs at 250 MHz, above the 5 µs lock time) the wait ends with a time-out.
7. STATUS, CODES, TRIM and GAINS_USED are read into the loop record, on success and on a logic error alike. Fine moves every reference cycle in lock, so CODES is read until two reads in a row agree, and STATUS likewise.

Every bit of STATUS and CODES passes two bus_clk flops on its own (Logic, section Clock domains), so a read taken while a field changes can return some bits old and some new. error_code and state change on one reference edge, and a read of the change from no error to TOO_FAST (3) can return BAD_RATIO (1). The code therefore acts on a value of STATUS only when two reads in a row return it, at most 16 reads in all, as it does for CODES. The single bit locked needs no second read. A confirmation costs one transfer when the first read was whole and two when it was torn.

The time-out counts only the cycles that the code waits. Every poll also spends a bus transfer, which at a 100 MHz bus_clk is 20 ns (5 reference cycles), so in the testbench 1500 waited cycles last about 9.5 µs.

After a loss of lock the logic searches the band again by itself, so software calls akita_wait_lock alone to wait for the relock. akita_take_lock_lost writes 1 to STATUS.LOCK_LOST when it reads it set, then reads STATUS every 4 reference cycles for at most 32 until the bit reads 0. The clear passes the ref_clk synchroniser and comes back through the status flops, about 10 reference cycles at 100 MHz.

### Error codes

| Value | Name | Cause |
|---|---|---|
| 0 | ok | locked, and the codes were read |
| 1 | bad_argument | N outside 16 to 24, or a NULL platform, function or record; no register was accessed |
| 2 | bus_error | a transfer ended with pslverr |
| 3 | wrong_device | ID is not 0x414B4631, or RATIO reads back other than written |
| 4 | hold_failed | STATUS did not show IDLE, unlocked and no error within 32 cycles of setting HOLD |
| 5 | ratio_refused | logic error 1 (ratio invalid), which the bus can no longer cause |
| 6 | range | logic error 2 or 3, no band reaches the ratio |
| 7 | trim_failed | logic error 4 (no usable ramp pair) or 5 (H outside 33 to 111) |
| 8 | logic_error | any other nonzero error_code |
| 9 | timeout | neither lock nor a logic error within 1500 waited reference cycles |
| 10 | unstable_read | STATUS with an error, or CODES, never read twice alike in 16 reads; the record holds the last read |
| 11 | clear_failed | LOCK_LOST still set 32 cycles after the clear, because a fault keeps setting it |

On every code other than bad_argument and bus_error the record holds what was read, so a range error shows the band at which the search stopped.

## Bring-up testbench

benches/bringup/bringup_tb.sv runs the bring-up code against akita_model_top, the product logic with the fitted block models, in Verilator. Verilator can't suspend inside a DPI import, so benches/bringup/bringup_dpi.c runs the code as a coroutine on its own 256 KiB stack (ucontext). Every platform call stores a request and switches back to the testbench, and the testbench calls the import bringup_step once per request. The call hands over the answer to the last request (prdata and pslverr) and returns the next one: a read, a write, a wait of n reference cycles, a reference phase jump (a testbench hook outside the platform interface) or the end. The code is ordinary sequential C, one request is outstanding at a time, and the run is deterministic.

The reference is the model's ref_source at 250 MHz and bus_clk runs at 100 MHz, starting 1.3 ns after time zero. An APB transfer starts its setup phase at a falling edge of bus_clk and its access phase at the next one, and prdata and pslverr are sampled a quarter period before the rising edge that completes it. psel and penable fall 1 ps after that edge. An unknown prdata or pslverr counts as a bus error, and so does pready low when the transfer ends.

The transfer is the task bus_transfer of rtl/akita_bus_host.svh, the include that the testbenches use as their APB host (section APB host include).

Each case starts from its own reset. rst_n and bus_rst_n are held low for 4 reference cycles, bus_rst_n is released, and rst_n rises at the next falling edge of ref_in, so the loop starts at N = 20 as it would on the chip. The code starts 8 cycles later. The testbench counts the transfers and the reference cycles of the case and cuts the code off after 12000 cycles (48 µs) or 4000 transfers, which the case reports as incomplete. Lock time is taken from the transfer that clears HOLD to the first reference edge with locked high. When the code has returned, the loop is watched for 64 cycles with the TDC model's range check on if it was locked, and every cycle must show locked, no LOCK_LOST and no error. Band, H, trim_g, Kp and Ki read by the code must equal the loop's outputs, and fine must lie within one code of the loop's fine over those cycles.

In a torn case every read of STATUS whose value differs from the last read of STATUS returns bits 8 to 0 (state, locked, lock_lost and bit 0 of error_code) from the new value and the bits above from the last read, as if the upper bits had not yet passed their synchroniser. The next read, which returns the same value, is whole. A change of error_code from 0 to 3 therefore first reads as 1. The testbench counts the torn reads and the reads whose error_code is neither the old nor the new one (mixed errors).

The relock case lets the code lock, then asks for the disturbance, which moves every later reference edge by half a period (2 ns). The TDC saturates, and the logic declares loss of lock after 4 saturated words or a slip (Logic, section Lock, loss of lock and band hop).

`make bringup` compiles sw/akita_bringup.c and the binding with gcc -std=c11 into build/bringup/libbringup.a and builds build/bringup/Vbringup_tb with verilator --binary --timing -Irtl from the model and RTL file lists of the model makefile. Verilator 5.046 drops a store to a variable inside a loop that also calls a task or function (a Verilator bug, fixed in a later release), which gave a count of 0 for a counter of the testbench's case loop. The build therefore uses -fno-life. The binary is deleted before every build, because Verilator's own make does not relink it when only the library has changed.

### Cases

| Case | Fit | Pass condition |
|---|---|---|
| lock_n16, lock_n20, lock_n24 | tt | ok, lock within 5 µs of the release, lock held for 64 cycles, readback equal to the loop, LOCK_LOST reads 0 |
| relock_n20 | tt | lock as above and LOCK_LOST reads 0, then after the phase jump LOCK_LOST read with locked low within 64 cycles, relock (akita_wait_lock ok) within 5 µs of the jump with LOCK_LOST still set, akita_take_lock_lost reads 1 and clears, STATUS then reads LOCK_LOST 0 and locked 1, lock held for 64 cycles |
| argument_n15, argument_n25 | tt | bad_argument with no bus transfer and no platform call |
| range_n24 | slow: tt, every period scaled until the fastest frequency lies 10% below 24 × 250 MHz | range with logic error 2 read and left at the end, locked low at every cycle from the release on |
| range_n16 | fast: tt, every period scaled until the slowest frequency lies 10% above 16 × 250 MHz | as range_n24 with logic error 3 |
| torn_range_n16 | fast | as range_n16 with torn STATUS reads, and at least one mixed error read |

The slow and fast variants of the fit are made as the logic bench makes its unreachable fits (benches/logic/fits.py, with the logic bench's margin). Every case must also finish inside the cycle and transfer counts, with no model error and no bus error, and every case but the torn one with no torn read.

### Running

```
make bringup
python3 benches/bringup_bench.py
```

The bench runs make bringup itself (`--no-build` uses an existing binary and fails when it is missing), writes the parameter files and case lists into $SIGNOFF_DIR or `--work`, and runs the testbench once for the tt fit (six cases), once for its slow variant and once for its fast variant (two cases). It prints one line per case, the worst lock or relock time, and `failures` and `cases`. A case without exactly one complete result line fails. A simulation that crashes or does not end with its own count of cases fails every case of its run and makes the bench exit non-zero. The bench sets no limit of wall time on the build or the run. Each case is bounded by the testbench's counts of cycles and transfers, and the bench as a whole by signoff's minutes.

`python3 -m pytest tests/test_bringup_bench.py` checks the parsing and judgement on known result lines and on garbled ones, that the build and run are called without a time limit, and builds benches/bringup/host_check.c with gcc against the bring-up code. That check runs every error code except logic_error against a register block kept in host memory, including a torn read of the change to TOO_FAST (tearing as in the testbench), a lock with every changed STATUS read torn, and an error_code that never reads twice alike. The same test applies tests/faults/bringup_torn_status.patch, a deliberate test bug that acts on the error code of a single read, to a copy of the code and requires exactly the torn check and the unstable check to fail.

### Results

`python3 benches/bringup_bench.py` was run on commit 1bd9556 with SIGNOFF_DIR set, as signoff runs it, from a clean build. It gave failures = 0 of 9 cases, in 18.0 s of wall time including the build.

| Case | Result | Lock time | Band | Fine | H | trim_g | Kp, Ki | Transfers |
|---|---|---|---|---|---|---|---|---|
| lock_n16 | ok | 3.759 µs | 13 | 62 | 66 | 775 (0.378) | 446, 433 | 91 |
| lock_n20 | ok | 3.693 µs | 8 | 87 | 65 | 954 (0.466) | 363, 352 | 89 |
| lock_n24 | ok | 3.815 µs | 5 | 78 | 65 | 1188 (0.580) | 291, 282 | 95 |
| relock_n20 | ok, relocked | 3.995 µs, relock 3.733 µs after the jump | 8 | 87 | 65 | 965 (0.471) | 358, 347 | 183 |
| argument_n15 | bad_argument | | | | | | | 0 |
| argument_n25 | bad_argument | | | | | | | 0 |
| range_n24 | range, logic error 2 | never locked | 0 | 64 | | | | 65 |
| range_n16 | range, logic error 3 | never locked | 31 | 64 | | | | 65 |
| torn_range_n16 | range, logic error 3 | never locked | 31 | 64 | | | | 66 |

In the relock case LOCK_LOST rose 12.7 ns (3 reference cycles) after the phase jump. The relock read LOCK_LOST as 1, the clear read it as 1 and the next STATUS read gave LOCK_LOST 0 and locked 1. The relock measured H again (65 against 66 before the jump). Each range case ended its search at its end band and read its error after 400 waited cycles. In torn_range_n16, 3 STATUS reads were torn, and one of them returned error_code 1 while the loop went from 0 to 3. The code read STATUS twice more, got 3 both times and returned range with one transfer more than range_n16.

The lock times of lock_n16 to lock_n24 are those of the first bring-up run (cea2538). The transfers differ from that run by 1 to 5. The hold and the record's STATUS now take a second read each, and the count of CODES reads until two agree depends on where the reads fall against the moves of fine, which also read 78 at N = 24 where that run read 79. The relock time moved from 3.729 to 3.733 µs.

In that run of cea2538 Verilator and Icarus Verilog 13.0 also agreed on the model. The model top alone with the tt fit at N = 20 from reset, without bus transfers, locked 892 reference cycles (3.566 µs) after reset in both, at band 8, fine 87, trim_g 946, H 66, Kp 366 and Ki 354, with and without -fno-life.

Deliberate bugs were patched into copies of the tree, outside the repository. A lock wait that ignores the logic's error code failed range_n24 (timeout instead of range), and a clear that writes 0 to STATUS failed relock_n20 (clear_failed, LOCK_LOST still set), both on cea2538. tests/faults/bringup_torn_status.patch, applied to a copy of 1bd9556, failed torn_range_n16 alone (ratio_refused instead of range), with failures = 1 of 9.

`python3 benches/logic_bench.py --work DIR --jobs 2`, with DIR an absolute folder, was run on 1bd9556 after the testbenches took the include. It gave failures = 0 of 321 cases and unknown_outputs = 0, with 64 checks in the reset test, as in the logic bench's own results. A relative DIR failed the reset test, because vvp runs in the reset test's own folder and is given the image by its relative path.

### Not run

A trim failure (error 4 or 5), a bus error, a wrong ID, a failed hold, an unstable read and a stuck sticky bit were checked only against the register block in host memory, and logic_error not at all. A torn read was simulated only in the form described above, on STATUS and in the range case. No bus clock other than 100 MHz and no supply or temperature other than the fit's own were run. The code has not run against hardware. The bring-up bench has no planted fault in the sign-off configuration, and tests/faults/bringup_torn_status.patch is applied by its short test only.

## APB host include

rtl/akita_bus_host.svh holds the byte offsets of the registers and the host side of an APB transfer for the testbenches. It is included inside the testbench module, which declares bus_clk, psel, penable, pwrite, paddr, pwdata, prdata and pslverr, and BUS_HALF_PS, half a bus_clk period in picoseconds. The delays are written as BUS_HALF_PS × 1ps, so the include works in a timescale of 1 ns or 1 ps as long as the precision is 1 ps or finer. tests/test_bus_host.py checks that its offsets equal those of the register block (rtl/akita_regs.sv) and of sw/akita_regs.h.

| Task | Bus clock | Action |
|---|---|---|
| bus_begin(write, address, data) | made by the task | setup phase and the first half of the access phase, so prdata and pslverr can be read on return |
| bus_end() | made by the task | the edge that completes the transfer, then psel, penable and pwrite low |
| bus_access(write, address, data, read_data, error) | made by the task | one whole transfer, prdata and pslverr sampled in the access phase |
| bus_write(address, data) | made by the task | a write that stops the simulation with $fatal when pslverr is not 0 |
| bus_transfer(write, address, data, read_data, error) | free-running, made by the testbench | setup at a falling edge, access at the next, sample a quarter period before the completing rising edge |

bus_clk stays low between transfers of the first four tasks, so a testbench can place a write between two reference edges. The register test (tests/logic/tb_akita_regs.sv) and the bring-up testbench need bus_clk running while they wait, since STATUS crosses only on its edges, and use bus_transfer.

| Testbench | Tasks used | Compiled by |
|---|---|---|
| tests/model/tb_model_top.sv | bus_write | mk/model.mk, tests/test_model_top.py (Icarus and Verilator) |
| tests/logic/tb_akita_regs.sv | bus_transfer | mk/logic.mk, tests/test_logic_bench.py |
| benches/model/agree_tb.sv | bus_write | benches/model/agree.py |
| benches/cosim/akita_logic_cosim.sv | bus_access, with the shim's own error records on a refused write | mk/loop.mk (`make cosim`, the image that d_cosim loads) |
| benches/bringup/bringup_tb.sv | bus_transfer | mk/bringup.mk |
| benches/logic/logic_bench.sv | bus_access, bus_write | benches/logic_bench.py |
| benches/logic/reset_test.sv | bus_begin and bus_end, with the unknown-output check in the access phase | benches/logic_bench.py |

Each compile line adds rtl to the include path (`-Irtl` from the top of the repository, or the absolute folder in the scripts). benches/model/model_tb.sv still has its own copy of the offsets and of bus_write, because the model bench's compile line (benches/model_bench.py) does not add rtl to the include path yet.

## Swap steps on transistors

The loop was first closed on behavioural blocks and then with every analog block as transistors. Between the two, the behavioural blocks are replaced by transistor blocks one group at a time at tt, to show where a lock problem enters. The decks and the runner are test material in tests/behavioural/swap and are not part of the product.

| Step | Transistors | Behavioural | FinFETs |
|---|---|---|---|
| A | dco, outdrv with the clock lane (200 fF·cscale and 1 fF·wscale) | divider (d_fdiv by 20), TDC, retime, reference | 112 |
| B | dco, outdrv with the clock lane, divider (P = 5, S = 0) | TDC, retime, reference | 303 |
| C | every analog block | none | run by the loop bench |

### Setup

The logic runs in d_cosim. Its band, fine, dco_en, p and s outputs reach the transistor blocks through dac_bridges with 20 ps edges. In step A the div output of the DCO feeds the behavioural divider through an adc_bridge at vdd/2, and in step B div_clk of the transistor divider feeds the start input of the behavioural TDC the same way. The behavioural TDC has 8 ps stages. Every bridge delay is 1 ps. The reference is a PWL source with 1 ps edges into an adc_bridge, since it drives only XSPICE blocks.

The presets are those of the preset finder at tt: band 8 and fine 87.783, with 3.80 MHz a fine code. The gains are Kp = 0.165/g = 0.4342 and Ki = 0.0025/g = 0.006579, with g = 3.80 MHz / 5.0 GHz × 4 ns / 8 ps = 0.38. Each step first runs a probe with the reference held after the edge that loads the presets, and places the next reference edge 64 ps (8 LSB) after a divider edge. The closed loop then runs 40 reference cycles. The models are 7nm_TT.pm at 25 °C with vdd = 0.7 V and cscale = rscale = wscale = 1, the supply ramps from 0 over 50 ps, and the transient is `tran 1p STOP 0 4p uic` with trap integration.

The loop is locked when every TDC code of the last 16 cycles is within ±2 and no cycle slipped. A slip is excluded when the output gives exactly 16·N DCO cycles between the first and last judged reference edges and every judged divider edge lies within one DCO period (200 ps) of its reference edge.

### Running

```
make netlists cosim
python3 tests/behavioural/swap/run_swap.py
```

The runner finds the presets, runs steps A and B side by side (one ngspice process each), and prints the figures below. `--step a` or `--step b` runs one step. `--presets FILE` takes the dco_presets.json of an earlier preset finder run at tt instead of a new search, and `--cycles` sets the length of the closed loop. Each step runs in build/swap/a or build/swap/b, which holds the decks, logs, waveforms and akita_logic.trace. The runner exits non-zero when a run does not finish or a step does not lock.

### Results

The runs were made with `--presets` on the result of a preset finder run into build/swap/presets.

| Figure | Step A | Step B |
|---|---|---|
| Free-running DCO before the loop closes, fine 88 | 4.9921 GHz | 4.9920 GHz |
| First TDC code | +8 | +7 |
| Judged TDC codes | -3 to -2 | -3 to -2 |
| DCO cycles in the judged window | 320 of 320 | 320 of 320 |
| Largest divider lead in the judged window | 23.0 ps | 17.7 ps |
| Locked | no | no |
| Settled mean fine code (preset 87.783) | 86.188 (-1.60) | 86.125 (-1.66) |
| Supply power, DCO and lane (and divider in B) | 2.05 mW | 2.07 mW |
| CPU time, closed loop and probe | 94.3 s and 8.7 s | 278.5 s and 27.7 s |

Neither step slips a cycle, and both come within ±2 by the fifth cycle from a first code of +8 (A) or +7 (B). Both stay at -2 to -3 at the end of the run, because the DCO in the loop runs about 1.9 fine codes slower than the preset finder measured and the integral path has not removed that offset in 40 cycles. The offset comes from the code history, because the finder sets its codes during power-up while the loop loads them from the reset codes afterwards. That failure and the runs that showed it are described in the failure note on the DCO preset offset in the loop deck. Since the same history applies to the full transistor loop, the loop bench is expected to show the same offset. Step B adds nothing to it, so the transistor divider is not the cause.

### Not run

Step C, the full transistor loop, is run by the loop bench and was not rerun here. No corner other than tt was run, and no run longer than 40 cycles finished, so lock after the integrator has removed the offset is not shown.

### Results after the DCO fix

After these runs the DCO's banks were given bias resistors on their far plates, which removed the code history (the failure note on floating far plates). Steps A and B were then run again at tt with `python3 tests/behavioural/swap/run_swap.py`, with new presets from the preset finder (band 9, fine 62.70, -4.10 MHz a code) and g = 0.410 for the 8 ps behavioural TDC.

| Figure | Step A | Step B |
|---|---|---|
| Free-running DCO before the loop closes, fine 63 | 4.99954 GHz | 4.99945 GHz |
| First TDC code | +8 | +7 |
| Judged TDC codes | -1 to 0 | -1 to 0 |
| DCO cycles in the judged window | 320 of 320 | 320 of 320 |
| Largest divider lead in the judged window | 3.3 ps | 4.2 ps |
| Locked | yes | yes |
| Settled mean fine code (preset 62.70) | 63.00 (+0.30) | 63.00 (+0.30) |
| Supply power, DCO and lane (and divider in B) | 2.31 mW | 2.33 mW |
| CPU time, closed loop and probe | 96.4 s and 8.7 s | 300.0 s and 27.1 s |

Both steps lock, so with the transistor DCO and divider the loop behaves as it did on behavioural blocks. Step C, the full transistor loop, is the loop bench ("Closed loop on transistors").
