# Model bench stopped at ss_wire2 on the retime latency

In the whole CI run of d82678e the model and agree benches stopped at ss_wire2 with "the words read from q match the TDC words at no cycles of latency", so the rows lock_time, bandwidth, peaking, jitter and both agree rows had no figure there. Cause: the TDC bench's cycles are short (ref_clk high about 180 ps), and at ss_wire2 the doubled wire loads slow the TDC flops' outputs enough that, for a start edge a few ps past a threshold, the word settled close to the falling ref_clk edge on which the retime flops capture (its last bit from 33 ps before to 15 ps after it). The flops then took the previous word, and no single latency fitted every cycle. The product's reference is high for 2 ns, so the product is not affected. Fix: the latency leaves out the words that did not hold their final value from 25 ps before the capture edge (at least half of the cycles must remain; 11 of 32 are left out at ss_wire2, none at tt, ss or ff). The model bench at ss_wire2 then ran whole.
