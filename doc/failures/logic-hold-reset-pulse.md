# Logic: HOLD let the loop out of reset after a pulse of rst_n

HOLD reached the loop through two ref_clk flops that rst_n reset to zero, and the loop's reset was rst_n and the second flop. HOLD itself is a bus register that only bus_rst_n clears, so after a pulse of rst_n with HOLD set the flops read zero, and the loop left reset until HOLD came through again. On the first reference edge it raised dco_en and took p and s from RATIO, and it was back in reset one or two edges later. The HOLD pulse case of the reset test showed it with the register block of commit ea97233: the loop was out of reset at 3 of the 22 watched edges. HOLD now also enters the loop's reset directly, so the loop is in reset in the same instant as HOLD is written, and the two flops, still reset by rst_n, delay only its release. A first version of the fix reset the flops from HOLD and the bus reset and made them fill with ones, which held the loop two reference edges longer after every rst_n with HOLD low and moved the presets' load edge in the closed-loop decks (the behavioural loop tests failed on it).
