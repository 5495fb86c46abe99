# Bring-up: the error code of a torn STATUS read

The bring-up code returned ratio_refused for a loop whose band search had ended with TOO_FAST. The case was made by the bring-up testbench on the fit whose whole range lies above N = 16, with torn STATUS reads: the read that first saw the error returned error_code 1 (BAD_RATIO), mixed from the old 0 and the new 3. The same case without the fix is the deliberate test bug tests/faults/bringup_torn_status.patch.

Cause: every bit of STATUS passes its own two bus_clk flops, and error_code and state change on one reference edge, so a read taken during the change can mix old and new bits. The lock wait acted on the error code of a single read.

Fix: the lock wait acts on an error code only when two reads of STATUS in a row agree, and the hold wait accepts IDLE only on two reads alike, as the code already did for CODES. STATUS that never reads twice alike in 16 reads ends with unstable_read. The bring-up bench keeps the torn case (torn_range_n16), and the host check runs the same tear against the register block kept in host memory.
