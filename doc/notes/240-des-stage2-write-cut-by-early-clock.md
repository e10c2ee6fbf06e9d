# 240 des: stage 2's first latches lose a bit written late, at ss_hot with doubled wires

**Failure.** The lane at ss_hot with doubled wire loads and seeded mismatch on every transistor of des (each of
its 35 latches a copy of its own, bench/lane.py RX_MISMATCH) got 4 of 381 bits wrong (schematic, transistors;
`python3 bench/lane.py --corner ss_hot --wscale 2 --out build/run/lane-ss_hot-w2-before` with `--probe` on
des's stage-2 nodes, 1213 CPU s; eye 85.8 mV, rck 19.25-20.73 ps, codes -1, 5, -11). Read from its waves
(lane_probes.txt, 104 closing edges a latch after 1.5 ns): the first latches of stage 2 lost their bit, ab1 and
bb1 (open on c3 high) 2 edges each and aa1 (open on c3 low) 2 edges; ba1 kept every bit but came within 35 mV
of vdd/2. The second latches (ab2, bb2, aa2, ba2) kept every bit with 187-211 mV or more.

**Cause.** Not leakage and not a late clock: a write that the latch's own clock cuts short.
1. Stage 2's first latches take sa and sb from stage 1, which change at the falling edges of ck6g4r; ck3g2r
   moves one divider delay after its rising edges. So a bit reaches them only 72-109 ps (lane, ss_hot wscale 2)
   before the latch closes, where the later latches get theirs a whole phase (156 ps) before.
2. The 1-fin rvt clocked inverter writes x at about 9 mV/ps at ss_hot with doubled wires: x took 35-81 ps to
   cross vdd/2 after d changed (81 ps where x first had to come back from the opposite bit written early in the
   same open phase).
3. c3 is c3b inverted, so c3b moves about 16 ps before c3 (des_keep copy 0: c3b's rise to c3's fall 15.3-17.1
   ps). At the close of a c3-high latch c3b's rise turns off the p half of the input (Nip2) first and turns on
   the n half of the feedback (Nfn2) while q is still high: a 1 half written into x is cut ~25 ps before the
   edge and pulled back by the feedback. At the failing edge of bb1 (26244 ps): sb fell 79 ps before the edge,
   x reached 0.462 V at -20 ps, fell to 0.346 V at the edge and to 0.048 V 100 ps later (bb1 0.648 V: the 1
   kept). The old-path latch aa1 has the mirror case (c3b's fall cuts the n half of a 0 being written).
The short bench shows the same on the lane's seeds (`python3 bench/des_keep.py --corner ss_hot --set wscale=2
--out build/run/dk1-ssh-w2-before`: no wrong bit on its ideal rdat, but aa1 39 mV, bb1 66, ba1 67, ab1 72 mV
from vdd/2, and stage 3's first latches 105-135 mV: the same late write one stage on).

**Fix.** See doc/notes/242.
