# Retime fault made the model bench crash instead of failing a row

The fault retime_rising_edge (retime flops on the rising edge of ref_clk, one more cycle of latency) was aimed at bandwidth_high. In the whole CI run of d82678e the patched model locked at no corner: the pull-in loop, with one more cycle of latency, stayed in a limit cycle (fine code 69 to 74, phase error -3 to +3 codes at tt) until its cycles ran out, and the bench exited with "locked never rises" and no figure. Signoff counts an exit with an error as a crash, and a crash is no catch; it also reported that bandwidth_high failed without the fault, because the same run had no figure at ss_wire2 (see the note on the retime latency at ss_wire2). Fix: the bench prints lock_time_us as the span of the run after the release when the loop never locks, a bound that the lock time exceeds, prints nothing for the rows that need a locked loop, and the fault now expects lock_time to fail. The design was not changed for it.
