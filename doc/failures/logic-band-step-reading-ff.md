# Logic: the first band-step reading saturated at ff

The first reading of H stepped the band by one and fine by 64 codes the other way, which leaves a phase drift of g·(H - 64) TDC codes a cycle. The first DCO had H of 72 to 75, a few codes a cycle. The present DCO's band step runs from 36 fine codes at ff to 67 at ss, because the coarse capacitors scale with the corner and the MOS fine loads do not, and at ff with g up to 0.77 the drift was 15 to 21 codes a cycle. Every coarse and fine reading saturated, the reading was repeated until it gave up, and the loop missed the lock time. The logic bench with the fits of the present DCO showed it: 22 of the 72 lock cases at the ff fit (N = 20 to 24) and the reset in mid-search did not lock within 6 µs with the logic of commit ea97233. The first reading now steps fine by the band step that the search's band spread and the trimmed g give for a TDC LSB of 6.5 ps, limited to 33..64.
