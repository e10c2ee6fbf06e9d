# 130 des: the sampling latch a1 closed its n side 7 ps before its p side (window 10 ps with the junctions)

**Failure.** The model's hold side (sampling edge - rdat settled - des setup) missed 0.2 UI at tt and the fast
corners (doc/notes/111). The blocks bench's des window, run on a 0.5 ps grid per case (the des_win deck of the
blocks bench, data moves from -10.5 to +6 ps of each ck6g4r edge; setup / hold in ps, ss_hot):

| case (ck6g4r edge, rdat) | side that closes | setup | hold | centre |
|---|---|---|---|---|
| rise, rdat rising  | a1 n side, c6b falling | 7.5 | -7.0 | -7.25 |
| rise, rdat falling | a1 p side, c6 rising   | -2.0 | 2.5 | +0.25 |
| fall, rdat rising  | b1 n side, c6 falling  | 3.5 | -3.0 | -3.25 |
| fall, rdat falling | b1 p side, c6b rising  | 1.0 | -0.5 | -0.25 |

des setup 7.5 ps, hold 2.5 ps at ss_hot; 6.5 / 2.5 ps at tt. Each side alone opens a window under 1 ps; the
window is the spread of the four closing moments.

**Cause.** The balance of doc/notes/054 (c6b through one slow 1-fin inverter, c6 through two fast ones) was set
at tt before the junction areas. With the drains loaded, c6b's lvt pull-down falls about 7 ps before c6 rises,
so a1 takes a rising rdat 7 ps earlier than a falling one; c6 falls about 3 ps early at the falling edge.

**Fix.** c6b's inverter in the sram flavour (1 p fin, 2 n fins: c6b falls and rises later) and c6's pull-down
2 fins instead of 3 (c6 falls later). Same table after it (ss_hot): centres -1.25, +0.25, -1.75, +0.25 ps;
setup 2.0 ps, hold 1.0 ps. Tried on the way (ss_hot, setup / hold): c6b n sram 1 fin 4.0 / 3.5 (a1 n side now
3 ps late); c6b n two lvt fins in series 3.5 / 0.5; the same with c6b p sram 2.5 / 1.5; c6b n rvt, p sram
3.0 / 1.0; c6b n two rvt in series, p sram 2.5 / 2.0; the kept cell with c6b p sram 2 fins 5.5 / 1.5 (b1's
p side 5 ps early); with c6b p two rvt in series 2.5 / 5.0. The p side of b1 moves 4-5 ps for one step of
c6b's pull-up: the kept sizes are the only ones tried with all four centres within 2 ps.
Commands: the blocks bench's des_win deck with the grid at 0.5 ps on a copy of spice/des.sp per variant
(`python3 bench/blocks.py --corner C --parts rx` on the kept cell gives the figures the model takes).
