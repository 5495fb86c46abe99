# CI ran out of time on commit cf3199d

The CI run of commit cf3199d did not finish within its 7,200 s. Its spec check alone took 4,848 s there, against 4,150 s on a clean clone of 61d4c36 on an idle machine of 8 cores here, and the faults came after it. The whole run had taken 6,105 s here, so a CI machine about a sixth slower had no room left.

Cause: three parts of the run cost far more than what they judge. The retime fault was aimed at the row lock_time, so signoff ran the whole model bench again at four corners (1,785 s of wall time and about 32 CPU-minutes). The flow hold fault ran the whole OpenROAD flow again (1,160 s on two threads). The agree bench ran a third transistor step run, of one fine code, that gates no row and took a third of its CPU (5,193 s of CPU and 2,483 s of wall time at tt, with the block fit's three parts one after the other).

Fix: the retime fault is an own test on one TDC and retime run at tt (make retime-check, about a minute), and the flow fault one on the flow as far as CTS with its hold repair (make cts-hold-check, about four minutes on two threads), with the same planted patches. The agree bench runs only the phase and frequency steps, fits the DCO beside the divider and TDC, and starts the step runs beside the fit's last part (3,151 to 3,997 s of CPU and 1,733 to 2,185 s of wall time a corner in the CI run of 30fc301, with the same figures). The logic shrank from 10,095 to 9,245 cells, and the slow and cold configuration runs beside the main one. The whole .ci/run of 30fc301 took 4,877 s here and its faults 505 s. The spec check itself did not shorten (4,187 s), because signoff started the agree benches last, after the model bench of each corner.
