# 046 tdd: the rck pulse followed the logic, not the delay element

**Failure.** With the junction areas, the first-cut tdd (two current-starved inverters per wire, no capacitor,
rck = NOR of the cw and ccw NAND3s) gave these rck widths in bench/tdd_pulse.sp
(`python3 -m toril.spicerun bench/tdd_pulse.sp --corner CORNER`, deck with rshunt, doc/notes/045):

| corner | rck width (ps) | delay cell D, falling edge (ps) |
|---|---|---|
| tt | 22.1-25.4 | 27.8 |
| ss_hot | 25.9-33.0 | 36.4 |
| ss_cold | 26.7-30.5 | 33.8 |
| ff_hot | 19.7-23.0 | 24.8 |
| ff_cold | 18.3-21.9 | 23.3 |

Every corner but ff_cold exceeded the 22 ps of rclk_width_divider, and the widths of one corner spread by up to
7 ps (ss_hot), the whole 15-22 ps window.

**Cause.** Two things. D had no capacitor, so the gates and drains that it drove set it, and they track the
process corner like any logic. The width was also D less the wta's none between winners (wta_none_mean_ps 5.3 ps at tt; it
depends on which comparator decides) plus the difference between the pulse-end and the pulse-start paths through the
NAND3 stacks, which depends on the term's place in the stack (about 2 ps a place).

**Attempts** (scratch variants of the cell, bench/tdd_pulse.sp at the corners named):
1. A capacitor on each wire's starved node, and the end of the pulse taken from the new winner's own timer
   (a third input of each term), so that the none drops out: widths 22.1-27.6 ps at tt. The cw/ccw NAND3s still
   spread the pulses by their stack place.
2. rck from one wired node with a 2-stack per wire (start from wXn, end from an inverter on the timer node):
   17.0-17.6 ps at tt, but rck reached only 0.49 V. With a two-inverter buffer after the node and a smaller
   capacitor the node was so slow that at ss_hot the end cut the start short (16.0-19.8 ps, and rdat one bit
   late at the bench's 105 ps check), and ss_cold reached 22.3 ps. Stronger stacks made the pulse wider
   (32 ps at tt): the timer's inverter then drove too much gate.
3. A NAND3 of three per-wire pulses: tt 22.0-24.7 ps, ss_hot 23.2-30.2 ps (the stack place again).

**Fix.** rck is a one-shot (spice/tdd.sp). Each new winner sets the rck latch through a short start pulse, and
rck itself starts the delay element: a slvt switch and a 20-fin mirror of dbias (100 uA) discharge 0.9 fF
(plus gates), and an inverter on that node resets rck. The width is then D plus one inverter and the rck fall,
whichever wire won and however long the none was. A 60 fF capacitor on dbias holds the mirror's gate against
the switch's kick (without it the width moved by 0.9 ps). The direction terms keep their NAND2s and take the
old winner from a hold copy WW (a second timer, 8-fin mirror into 1.5 fF), used only for rdat.

| corner | rck width (ps) | D to vdd/2 (ps) |
|---|---|---|
| tt | 17.5-17.6 | 7.6 |
| ss_hot | 21.6-21.7 | 9.1 |
| ss_cold | 20.4-20.6 | 8.6 |
| ff_hot | 16.2-16.2 | 7.4 |
| ff_cold | 15.3-15.4 | 7.1 |

In the whole transistor lane at ss_cold (`python3 bench/lane.py --corner ss_cold` in a run folder of its
own, figures by `--analyse-only` on its waveforms because ngspice stopped with
"Timestep too small" at the run's stop time, node vcal#branch) the rck pulses were 21.04-21.06 ps, the sampling
edge came 23.8-33.0 ps after rdat settled, q 34.8-57.9 ps after rck1g6's fall, and 0 of 381 bits were wrong.

**Open.** The window is met with 0.3 ps (ff_cold) and 0.4 ps (ss_hot) to spare. Half of the width is still logic
(start of the timer at the rck crossing, the reset inverter, the rck fall), and the capacitor alone spreads
+-10 % with cfac, so the corner-to-corner spread (6.4 ps) nearly fills the 7 ps window. A larger capacitor with a
larger current does not help by itself (the ramp's slope is set by the voltage step over the delay); what would
help is a faster threshold detector after the capacitor or a timer whose threshold tracks vdd.
