# Bring-up bench: Verilator dropped a case counter

In the first build of the bring-up testbench the count of cases read 0 at the end of a run in which every case had run and printed its line.

Cause: Verilator 5.046 drops stores to a variable inside a loop that also calls a task or function (a Verilator bug, fixed after 5.046), and the testbench's case loop calls tasks that wait on the clock. The model top alone gave identical results with and without the workaround.

Fix: the bring-up testbench is built with `-fno-life`, which turns off the optimisation that drops the stores (mk/bringup.mk). The bench's own tests check the printed case count against the cases that ran.
