# Loop swap: the DCO runs below its preset when the codes change after power-up

With the transistor DCO in an otherwise behavioural loop at tt, the loop did not meet the lock rule within 40 reference cycles. No cycle slipped (320 of 320 DCO cycles in the judged window), but the TDC code stayed at -2 to -3 over the last 16 cycles while the integrator was still coming down from the preset. Before the loop closed, the DCO at the preset's rounded code (band 8, fine 88) ran at 4.9921 GHz in the loop deck, against 4.9992 GHz in the preset finder's run. That is 7 MHz, or 1.9 fine codes, and the integral path (Kp/Ki = 66 cycles) cannot remove it in 40 cycles.

The preset finder sets band and fine while the supply ramps. In the loop the logic holds its reset codes (band 16, fine 64) until the first reference edge and then loads the presets with the supply already up. The finder's own deck, changed only to start from band 16 and fine 64 and to switch to band 8 and fine 88 at 1 ns, gives 4.9911 GHz, so the code history accounts for the whole offset. Setting trtol=1 (ngspice does this when XSPICE devices are present) moved the finder's result by 0.1 code, and removing the presc45 load on div moved it by nothing. Which switched-off capacitor nodes keep the state was not examined. The full transistor loop bench starts from the same reset codes, so its presets are expected to miss by the same amount. No fix has been made. The preset finder would have to measure each code after a switch from the reset codes. The runs that showed it were step A of tests/behavioural/swap/run_swap.py (build/swap/a) and the decks in build/swap/diagnosis.

The cause was found afterwards in the DCO's banks: the far plates of off units floated and kept the charge of their last switching. Bias resistors from every far plate to vdd now remove the history (the failure note on floating far plates). Both swap steps were run again with akita_logic preset through its override inputs, on a later DCO schematic in the work tree (md5sum 861128ed106c2db002edfdc9d54fd2ee, band 8, preset fine 59.30). Each locked in 40 cycles, with the settled fine code 0.20 (step A) and 0.14 (step B) above the preset (build/swap/a and build/swap/b).
