# 165 wta: the set came one gate later when the falling comparator decided

**Failure.** The model's timing margin at ss_hot was 0.202 UI (the row asks for at least 0.2): its setup side
loses the spread of rck's delay over the transition kinds, 56.23-61.79 ps (5.56 ps) at ss_hot. Per transition of
the blocks bench's rx_back deck (schematic, transistors; ss_hot; ps from the later deciding comparator at half
swing to the new winner at half swing, waveforms of `python3 bench/blocks.py --corner ss_hot --parts rx` read per
transition):

| later deciding comparator | before | after |
|---|---|---|
| the rising one (cX), both change | 20.2-21.4 | 18.9-21.9 |
| the rising one, alone | 19.4 | 20.7 |
| the falling one (pX) | 23.7-25.0 | 19.4-20.7 |

**Cause.** The new winner X is set by a pmos 2-stack whose gates were cX_h = NOR2(cX, hold), one gate after cX,
and pX_d = not pX_h, two gates after pX. Parity forces this: the pmos needs not cX (odd, at least one gate) and pX
itself (even), and the reset stacks must see pX_h (one gate) before the set does, so pX's set input is at least
two gates late. With pX_d at the vdd side of the stack, a pX-late set also found the mid node at the (low)
output's level and charged it with the output.

**Fix.** (spice/wta.sp)
- The set stack takes cX through its own inverter cX_s (pmos 2 fins, nmos 1 fin): its slow fall into one 4-fin
  gate stands for the NOR's rise plus an inverter's fall. Its rise stays fast, so the old winner's set still ends
  one gate after its comparator falls. hold needs no input here: pX_d = 1 turns the stack off.
- The falling comparator's path is faster: NOR pmos 6 -> 9 fins, c_d 3 -> 5 fins; c_h no longer drives a set
  gate.
- pX_d sits next to the output, cX_s at vdd: a pX-late set finds its mid node at vdd.
The reset stacks are unchanged; they now see a rising cX about two gate delays before the set, so break before
make keeps its margin.

rck's delay over the fourteen transitions (min-max, spread; `python3 bench/blocks.py --corner C --parts rx` at
tt, ss_cold and ff_hot, the blocks run inside `python3 bench/model.py --corner C` at ss_hot and ff_cold):

| corner | before | after |
|---|---|---|
| ss_hot | 56.23-61.79 (5.56) | 55.92-58.86 (2.93) |
| ff_cold | 33.08-35.33 (2.25) | 33.15-34.66 (1.50) |
| tt | 40.81-44.20 (3.39) | 41.42-43.51 (2.09) |
| ff_hot | 35.98-38.69 (2.71) | 36.40-38.11 (1.72) |
| ss_cold | - | 50.49-53.25 (2.76) |

The model (`python3 bench/model.py --corner C`): ss_hot timing margin 0.202 -> 0.244 UI (setup side 15.79 ->
19.04 ps, hold side 24.84 ps); ff_cold 0.249 UI (hold side 19.48 ps, setup side 31.41 ps). bench/tdd_pulse.sp
at ss_hot: two winners 0 ps, rdat errors 0, none between winners 5.2 ps mean; at tt: set 14.3-15.4 ps (was
15.0-18.4), two winners 0 ps, rdat errors 0, none 3.3 ps mean. `python3 bench/o4_check.py`: o4 ok.

**Tried** (ss_hot, rx_back deck alone, spread of rck's delay): cX_s with a 2-stack 1-fin pull-down and cX_s next
to the output, 2.94, but the hold side's edge after rdat fell from 26.9 to 20.6 ps; the same inverter with pX_d
next to the output lost rdat (a 13 ps none between winners cut tdd's ccw pulse); a 1-fin cX_s next to the
output, 6.24; pX_d next to the output with 1-fin cX_s and the old NOR, 3.38; with 2-fin or 1.5-fin pull-downs,
3.34 and 3.99; NOR nmos 3 -> 5 fins on top of the fix, 3.30.

**Open.** What is left is within the rising-late cases (18.9 ps when both comparators change counter-clockwise,
20.7 alone, 21.9 clockwise): the set stack's mid node holds history, and in the clockwise step the new winner's
rise overlaps the fall of its own reset copy (cX_h). Each comparator output now carries 23 slvt gate fins
(was 17); cmp's delay into that load is not in this deck.
