# 242 des: the first latches of stages 2 and 3 written in lvt, and the final runs

**Cause** of the lost bits: doc/notes/240 (a late write cut short by c3b's early edge). Tried and failed: the
feedback order alone, doc/notes/241.

**Steps** (schematic, transistors; `python3 bench/des_keep.py --corner C --set wscale=2`, one copy on the
lane's seeds, its least distance of a stored node from vdd/2 over 986 closing edges of the 30 slow latches;
no variant got a wrong bit on its ideal rdat):

| des | ss_hot wscale 2 (mV, worst latch) | stage 2's first latches (mV) | CPU s |
|---|---|---|---|
| before (1-fin rvt) | 39.3 aa1 | 39-72 | 118 |
| feedback q devices at x (doc/notes/241) | -338 (29 bits wrong) | -338 to 97 | 137 |
| A: lvt input and output, stage 2's first latches | 104.0 p5a | 147-163 | 123 |
| B1: A and stage 3's first latches | 147.3 aa1 | 147-163 | |
| B2: every slow latch lvt | 145.6 aa1 | 146-163 | |
| C2: B1 with 2 output fins | 136.2 aa1 | 136-146 | |
| C1: B1 with the feedback's q devices at x | 173.6 p5a | 178-194 | |
| D: C1 with 2 input fins in stage 2's first latches | 158.4 p5a | 199 or more | 131 |

C1 at ss_cold wscale 2: 199.4 mV (p0b). The lane at ss_hot wscale 2 with C1 (`python3 bench/lane.py --corner
ss_hot --wscale 2 --out build/run/lane-ss_hot-w2`, 1173 CPU s) got 0 of 381 wrong, but bb1 came within 62.8 mV
of vdd/2 and ab1 within 101 mV: the lane's sb comes later than the short bench's ideal rdat, and with its q
devices at x the feedback's inner node loads x while the opposite bit is written, so x still rose at about
8.5 mV/ps. D gives stage 2's first latches twice the write current.

**Fix** (spice/des.sp): D. Stage 2's first latches des_latw (2-fin lvt input, 1-fin lvt output inverter,
1-fin rvt feedback with its q devices at x), stage 3's first latches des_latm (the same with a 1-fin input);
the other 18 slow latches and stage 1 unchanged. Pin loads unchanged (rdat 10 fins, ck6g4r 7, ck3g2r 4, ck1g6r
8); inside, sa and sb see 8 fins (4 before) and c3, c3b 4 more.

**Final runs** (schematic, transistors):

| run | before | after (D) |
|---|---|---|
| lane, ss_hot wscale 2, bits wrong of 381 | 4 (6 with mismatch on des's own devices only) | 0 |
| its stage-2 first latches, least distance of x from vdd/2 (lane_probes.txt) | -338 mV (ab1, bb1, aa1 lost bits) | 203-236 mV (ba1 ... ab1) |
| its stage-2 second latches | 187-211 mV | 187-208 mV |
| its q0..q7 after rck1g6's fall | 43.8-84.1 ps | 45.2-83.3 ps (own row 250) |
| its eye, rck, sampling edge | 85.81 mV, 19.25-20.73 ps, 23.53-35.01 ps | 85.81 mV, 19.24-20.73 ps, 23.53-35.01 ps |
| its CPU (bench / lane deck) | 1213 / 973 s | 1204 / 926 s |
| lane, ss_hot wscale 1, bits wrong of 381 | 0 (datasheet section 4) | 0 (q0..q7 36.2-67.5 ps; 1171 CPU s) |
| the model at ss_hot, wscale 1: des_setup / des_hold, timing_margin_ui | 2.0 / 2.0 ps, 0.2128 | 2.0 / 2.0 ps, 0.2128 (the lane's model part) |

Commands: `python3 bench/lane.py --corner ss_hot --wscale 2 --out build/run/lane-ss_hot-w2` (with `--probe` on
des's stage-2 nodes) and `python3 bench/lane.py --corner ss_hot --out build/run/lane-ss_hot`; before, the same
on the des of 57463d5. The model at ss_hot (`python3 bench/model.py --corner ss_hot --out build/run/m-ss_hot`,
des of 57463d5, 264.8 CPU s): des_setup 2.0 ps, des_hold 2.0 ps, timing_margin_ui 0.2128. After, the same
command on the new des (217.9 CPU s): des_setup 2.0 ps, des_hold 2.0 ps, timing_margin_ui 0.2128 (des_win sees
only stage 1, which is unchanged).
des_keep with D at ss_cold, wscale 2: 0 wrong, 197.7 mV (worst ba2, an unchanged rvt latch).
Not run with D: des_keep at tt, ff_hot, ff_cold and at wscale 1,
more seeds than the lane's, the lane at the other corners, bench/rx_back_check.py (des's power and q delays of
the header are those before).
