# Logic: trim pairs saturated on the held integrator's drift

Pull-in first ended after 8 codes within ±2, with the integrator still 0.7 codes from the target. With the integrator held, that offset drifted the phase by 0.37 TDC codes a cycle at g = 0.5, and every ramp pair reached the end of the TDC, so the trim ended in error 4. The run that showed it was the N = 20, phase 2 case of tests/logic/tb_akita_sequence.sv. Pull-in now ends after 16 codes within ±2, a pair starts only after 3 codes in a row within ±1, and each pair's first ramp runs against the drift seen in the last pair.
