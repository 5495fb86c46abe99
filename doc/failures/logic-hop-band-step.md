# Logic: band hops with a band step measured at another band

H was measured once, at the band where the loop first locked, and every later hop moved fine by that value. The fitted band step of the tt model varies from 65.2 to 68.3 codes between bands, because the coarse weights are not exact at the major carries (bands 7 to 8, for example). In the tt drift case of the logic bench, H was 68 from band 8, and the hops between bands 8 and 9 and from 7 to 6 were 2.5 and 2.8 codes off. At g = 0.47 these peaked e at 8, the TDC saturated for 4 cycles after the hop from 7 to 6, and lock was lost.

Each hop now measures the step of its own transition first. When fine enters the hop zone in TRACK or LOCK, the sequencer goes to HOP and runs the band-step meter from the present fine code, stepping the band by one and fine by the last H the other way, then by the coarse reading, with the integrator held only while the steps are applied. It returns to TRACK or LOCK with locked held, and the hop then uses the new H. In the same drift case the six hops used 66, 68, 67, 66, 68 and 65 codes (within 0.8 of the fit's steps) and peaked e at 4 or less.
