# Closed-loop deck: the register block saw a reset at time zero

When the d_cosim shim first wrapped akita_top instead of akita_logic, a five-cycle transistor run at tt with fixed presets differed from the same run of the earlier shim from 10 ps on, although the loop's presets and every record after reset were alike.

Cause: d_cosim sets every input of the Verilog module to 0 before time zero. The product top forms the loop's reset from rst_n and the HOLD synchroniser, so the 0 on rst_n reached the core's asynchronous resets at time zero and drove its outputs (dco_en, band, fine) to their reset values at once. With akita_logic alone those outputs had stayed unknown, and so undriven by the bridges, until the deck's own reset pulse at about 42 ps.

Fix: the shim passes rst_n to akita_top through a process that follows its changes, so the top sees no edge before the deck's reset pulse. The five-cycle run was then identical to the earlier shim's in its waveforms, trace, status, time steps (7250) and iterations (31577).
