# Logic: the band-step reading clipped fine at zero

The first H measurement always stepped the band up and fine down by 64 codes. With the loop settled at fine 40, fine was clamped at 0, so the reading saw a step of 40 codes instead of 64 and returned H = 84 for a band step of 72.5. The run that showed it was the first N = 16 case of tests/logic/tb_akita_sequence.sv. The step now goes up when fine is 64 or more and down otherwise, so fine stays inside 0..127 for every reading.
