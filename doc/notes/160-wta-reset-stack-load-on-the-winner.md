# 160 wta: a reset stack's mid node loaded the rising winner after every counter-clockwise step

**Failure.** The model's setup side at ss_hot (doc/notes/132) lost 9.9 ps to the spread of rck's delay over the
transition kinds. Per transition of the blocks bench's rx_back deck (schematic, transistors; ss_hot, ps from
the later deciding comparator at half swing to the new winner at half swing; `python3 bench/blocks.py --corner
ss_hot --parts rx`, the rx_back deck alone, waveforms read per transition):

| later comparator | clockwise | counter-clockwise |
|---|---|---|
| the rising one, both change | 19.8-20.0 | 23.5-24.8 |
| the falling one, both change | 22.9 | 28.4-28.5 |
| one comparator changes | 25.1 (falling) | 22.6 (rising) |

The direction, not the wire, made 4-5 ps: after a counter-clockwise step the comparator of the two low wires
(the third) is high, after a clockwise one low.

**Cause.** Each output X has two reset stacks, one for the next wire's condition and one for the previous
wire's. The next wire's stack had the third comparator's gate next to the output, so with the third high that
device conducted and its mid node (two 4-fin drains, a 4-fin gate's channel, wire) charged with the rising
winner: about 0.3-0.4 fF on an output of ~0.8 fF. A node probe of transition B -> A at ss_hot showed the mid
node rba following wa from 0 to 0.36 V, and wa taking 13.7 ps from its set stack's turn-on against 8.7 ps in the
clockwise B -> C.

**Fix.** In the next wire's reset stack (rBA, rCB, rAC) the comparator copy p_h sits next to the output and the
comparator at vss. For the new winner X that copy is not(cX) = 0, and the previous wire's stack already has
cPrev = pX = 0 next to the output, so neither stack's mid node reaches a rising winner, whatever the third
comparator holds. The logic and the break-before-make order are unchanged (only the order within a stack).
rck's delay over the fourteen transitions (same deck): ss_hot 54.53-64.43 -> 54.09-59.66 ps (spread 9.90 ->
5.57), ff_cold 32.78-37.97 -> 33.08-35.32 ps (5.19 -> 2.24). The rest of the spread is the falling
comparator's extra gate (c_h, then c_d) and the old winner's release in the rising-late counter-clockwise
step (its reset stack and the new set stack switch on the same copy).
