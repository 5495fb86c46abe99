# Trim run refused for its end time

The trim run on transistors at tt (`make trim-tt`) ran its whole 260 reference cycles and then failed with "ngspice run loop stopped at 1056.870 ns of 1056.874 ns". The deck echoes the last time point with ngspice's six significant digits, so past 1 µs the echo moves in steps of 10 ps, while the check that the transient reached its stop time allowed 2 ps. A finished run read as an aborted one.

The check now allows one unit of the echo's sixth digit below the stop time (at least 2 ps), and a short test holds a finished run of about 1 µs against one that stopped 74 ps short.
