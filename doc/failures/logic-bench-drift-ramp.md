# Logic bench: the drift ramp added its own error to the hop peaks

The first drift case ramped supply and temperature at one rate for the whole leg, chosen to leave a steady phase error of 2 codes in the type-2 loop so that the case fitted the bench's CPU time. That offset adds to or takes from the peak e of every band hop, depending on the direction of the ramp. A hop within the 2 codes of H error that the design allows (5.4·g·ΔH = 6.6 codes at g = 0.61) could then saturate e and fail the case on the bench's account, and another could pass with a larger H error. The ramp now runs fast between hops (4 codes of steady error) and at 1/16 of that while the integrator is within 2 codes of the next hop, so each hop starts from a loop settled to 0.25 codes and its peak is the hop's own. It was found by comparing the hop peaks of the tt drift case on the committed tt fit with 5.4·g·ΔH.
