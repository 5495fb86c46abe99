# Logic: pull-in resting half a period from lock

With the block models fitted at tt (`python3 benches/model_bench.py --corner tt --params tests/cases/model_fit_tt.txt`), the model top never locked. After the band search chose band 8 (target fine 59.4), pull-in held the TDC code at -8 for 1000 cycles while fine swung between about 51 and 68, and the band search restarted.

The extended detector used the TDC code unless the falling-edge count showed a slipped cycle, so a saturated word took its sign from the early flop. That flop samples the div_clk level at the reference edge, and div_clk is high for only one prescaler period (about 800 ps at N = 20). A divider early by more than the pulse width but less than half a period therefore read as an empty line with early low, which is -8 (late). Once the phase passed half a period the falling-edge count turned the error to +8. The phase rested there in a limit cycle. Pull-in in this run also started with the falling edge of the pulse inside the line, where the ones sit at the top of the line and the code falls as the divider gets earlier. The unit-test TDC of tests/logic/tb_akita_sequence.sv took early from the nearest divider edge over the whole cycle, which hid both effects.

The edge counter now has a second synchroniser on the rising edge of ref_clk. The falling-edge count less the rising-edge count of the same reference cycle tells whether the divider edge came in the half period after the reference edge. An empty line takes its sign from that, unless the word before it was inside the line. A word with ones at the top of the line only reads +8. Slips are still declared from the falling-edge count alone. The unit-test TDC now samples the div_clk level with the divider's pulse width, and the bench checks the sign of every pull-in error against the divider's phase. The earlier detector fails it in 15 of the 60 lock cases. With the change the model top locks at tt in 3.638 µs.
